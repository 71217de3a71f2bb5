# Layout of the drawn blocks

`make layout` builds build/layout/integrator1.gds, with the cells ota1 and integrator1, build/layout/integrator2.gds, with ota2 and integrator2, and build/layout/comparator.gds, with the summer and the comparator, in a few seconds. Magic's own sky130A generators make the MIM units and the high-resistance poly resistors (layout/devices.tcl), and layout/integrator1.py reads them, draws every transistor itself and does all the wiring with klayout.db. layout/integrator2.py and layout/comparator.py use the same rows, channels, trunk fields and capacitor helpers, imported from integrator1.py. The GDS is never committed.

## ota1 and integrator1

### Floorplan

integrator1 is 313 by 305 um. The capacitor array takes the top, ota1 sits at the bottom left with the switches and local logic to its right, and a field of vertical metal3 trunks runs up the right-hand side. The delay capacitors and the two timing resistors stand in a column beyond the field. Every port of integrator1 is a pin on its trunk at the bottom edge, and the internal nets sump, sumn and ota_cmfb carry labels as well. Inside ota1 the nets tail and cmref are labelled on their trunks, so that the ota1 bench reaches them on the extraction.

| Part | Size (um) | Contents |
|---|---|---|
| capacitor array | 168 by 141 | Cs, Cref and Cint1 as 28 units of 15.66 um in four rows of seven, point-symmetric about the centre, inside a ring of 26 dummy units on VSS |
| switches and logic | 102 by 136 | a row of n-well islands for the standard pfets of the eight tgate_well gates (chopper and top plates), each with its well switch, and one more island for the wells' pull-ups; then seven double rows: the gates' nfets with the bottom-plate tgate_lvt gates, the other 20 tgate_lvt switches in two more channels, the phase drivers, delays and break-before-make cell |
| ota1 | 122 by 146 | its own trunk field, ports at its bottom edge |

ota1 is a column of blocks with its trunk field to the right: the 16 switches at the bottom, then the nfets in a p-tap ring, the input pair over the cascodes in one n-well on the tail, and the VDD pfets at the top. The Miller capacitors stand as two columns of five units, the P side left of the column and the N side right of the field, with the CMFB capacitors above them and the zero resistors below.

### Matching

| Devices | Arrangement |
|---|---|
| input pair MP1, MP2 | one diffusion of 80 fingers of 15/0.25 um in units of two that share a drain, ABBA, two dummy fingers on the tail at each end; gates of MP1 join above, of MP2 below |
| cascodes MC1, MC2 | ten islands of two fingers, interdigitated |
| loads MN3, MN4 | two fingers each, cross-coupled in two rows |
| output stage M5, M6 | ABBA in one diffusion each |
| mirrors and pulls | MPB with MT1, MPC with MTC, MNC with its replica MNR, and M7P with M7N share a source diffusion; MPR is a lone finger of MPB's size |
| Cs, Cref, Cint1 | common centroid, dummy ring |

Each tgate_well pfet, in fingers of 12 um (chopper) or 8 um (top plates) so that no diffusion lies more than 15 um from its tap, shares an island with the minimum pfet that ties the well to the gate's input side; the island's tap rail is the well's net, which reaches the channel through that pfet's terminal. The islands stand 1.7 um apart. The rows above them end at the islands' right-hand edge, so that their tracks to the trunk field run no further than the rows, and the bottom-plate gates' b side is the mirror image of the a side.

The n-well of the pair and cascodes has its own n-tap ring on the tail and a p-tap ring outside it, and the nfet and pfet blocks have their own rings. A tap strip runs through the pair's well and the nfet block, so that no diffusion lies more than 15 um from a tap.

### Wiring

Within a device li and metal1 join the fingers. Small devices stand in rows whose pins end as metal1 stubs in a channel of metal2 tracks; matched devices join their fingers on metal2 buses laid across the diffusion. Every net that leaves a block runs on metal2 to a vertical metal3 trunk, and capacitor plates and long lines over other blocks run on metal4.

The plates of the array reach metal3 tracks in two channels between the rows. A VSS shield lies between any two tracks, and between the trunks of any two capacitor nets, because a track beside its partner plate adds the same few tens of fF to every capacitor whatever its size, and so changes the ratios. The summing nodes and the pair gates have a shield track on both sides in the same way, so that both halves see the same coupling to the clocks. In the switch stack's input channel and Cs's channel the shields run the whole channel; in the Cref and Cint1 channels and in ota1's switch channel a shield is drawn only at the stack's right edge, where it leaves for the VSS trunk, and along the channel its slot stays empty, two pitches between the tracks either side (design notes, "Shields drawn as stubs"). The shield between ph2b and Cs's bottom plates also runs on into the trunk field as far as their exits; the others stop at the VSS trunk.

## Summer and comparator

Both cells use the same scheme as integrator1: rows of single-finger devices on metal2 channels, a field of metal3 trunks to the right with every port as a pin at its bottom end, and capacitors reached on metal4. The plate nets of the summer and the comparator's latch nodes setb and resetb carry labels, since the benches set their initial conditions.

| Cell | Size (um) | Contents |
|---|---|---|
| summer | 131 by 119 | 36 units of 100 fF (6.92 um) above the switch rows, the stretch capacitor right of the field; the u branch's standard pfets in three n-well islands tied to UCP, plateup and UCN, below the nfets |
| comparator | 81 by 51 | StrongARM, lock logic and NAND latch in four double rows, the lock delay's resistor and capacitors right of the field |

The summer's fourteen units stand in two rows of seven inside a ring of dummy units on VSS, P and N each common-centroid:

| Row | Units |
|---|---|
| upper | x2P x1P x2N uP x2N x1N x2P |
| lower | x2N x1N x2P uN x2P x1P x2N |

The plates reach metal3 tracks in the channel between the rows with a VSS shield between any two tracks, and the output tracks and trunks keep an empty track on either side of their shields, because their wiring to ground only divides the signal. Metal4 VSS lines run between the unit columns, since each unit's bottom-plate strip otherwise couples to the next unit's top plate and moves the branch weights by about 0.5 %.

The comparator's StrongARM is one double row of nfets in a p-tap ring, with its pfets across the channel above. The pair is ABBA in fingers of 1 um, the A drains outwards and the B drains together in the middle, with a neutralisation device at each end and the tail devices beyond them. The latch nfets face up onto a short channel of their own, mirrored about the middle, so that setb and resetb see few tracks. Both drain tracks of the pair's channel run its full width. The drains, the clock and the decision nets cross between channels on metal3 jumpers over the rows rather than through the trunk field, which keeps the clock near 15 fF.

Extracted wiring, from `signoff run signoff/comparator.toml`: the outputs carry about 103 fF each (the bottom plates are on them), the comparator inputs 12 fF, setb and resetb 6.4 fF, the drains 9.1 to 9.3 fF and the clock 15 fF. The summer's gain into the comparator is 0.88 to 0.90 of the schematic's.

## Checks

`signoff run signoff/ota1.toml`, `signoff run signoff/integrator1.toml`, `signoff run signoff/integrator2.toml` and `signoff run signoff/comparator.toml` run DRC (KLayout's deck and Magic's full rules), LVS, extraction and the block's own row on the extracted netlist. The layout fault in tests/faults enters one Cint1 unit in the array table as a Cs unit, which LVS catches.

doc/integrator1_layout.png, doc/integrator2_layout.png and doc/comparator_layout.png are drawn from the built GDS by layout/plot.py (`make layout-png`).

## integrator2

integrator2 is 175 by 183 um and follows integrator1's floorplan: the capacitor array at the top, ota2 at the bottom left, the switches and logic to its right, the trunk field on the right with every port as a metal3 pin at the bottom edge, and the delay capacitors in a column beyond the field. The internal nets sump, sumn, int_a_sum, int_b_sum, int_a_out and int_b_out carry labels, and so do ota2's bias and CMFB nodes as xota_pbias and xota_cmfb, which the integrator2 bench reaches.

| Part | Contents |
|---|---|
| capacitor array | Cint2 as four 15.66 um units and Cs2 as two 11.03 um units centred in 15.66 um slots, two rows of three inside a ring of 14 dummy units on VSS |
| switches and logic | eight double rows: Cs2's switches of the P side, then the N side, Cint2's chopper a, chopper b, the phase delays, the chopper drivers, and the hold latch and break-before-make NORs |
| ota2 | a column of the CMFB switches and Miller zero nfets, the nfets in a p-tap ring, the input pair in its own well, and the VDD pfets, with its own trunk field |

| Devices | Arrangement |
|---|---|
| input pair MINP, MINN | one lvt diffusion of eight 4/0.5 um fingers, ABBA in units of two around a drain, a dummy on the tail at each end |
| loads MDIODE, MCROSS | 1/1 units in two rows of seven on the gates xp and xn, each row holding one side's diodes and the other side's cross devices in the same order |
| drivers MDRVP, MDRVN | four rows of fourteen 1/1 units, P N N P about the load rows |
| pfet loads MLOADP, MLOADN | ABBA in one diffusion |
| Cint2, Cs2 | common centroid (a and b plates diagonal, Cs2 in the middle column), dummy ring |
| Miller and CMFB capacitors | P side left of the column, N side right of the field |

Each side's Cs2 switches, and each of Cint2's two choppers, have a channel of their own, the N side's the P side's turned upside down. Both sides then meet the same clock stubs and tracks, and VSS shield tracks separate the summing nodes, plates and outputs from the clocks; as in integrator1's Cint1 channel they are drawn only at the stack's edge, and along the channel their slots stay empty. In ota2 the switch channel has such shield tracks around the outputs, the Miller nodes and the first-stage outputs, and the field keeps each side's Miller loop together with a shield between the sides.

`signoff run signoff/integrator2.toml` runs DRC, LVS and extraction of ota2 and integrator2 from this GDS, and ota2's differential phase margin on its extracted netlist. doc/integrator2_layout.png is drawn by `make layout-png`.
