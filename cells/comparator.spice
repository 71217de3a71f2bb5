* StrongARM comparator with a locking NAND set-reset latch
.subckt comparator INP INN D DB PH1 VDD VSS

* reset delay
* pendingb follows PH1 up only once the 50 fF has discharged through the long nfet, so the
* reset starts 10 to 18 ns after PH1 rises
XMPENDP pending PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPENDN pending PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCPEND pending VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XPENDB pending pendingb VDD VSS inverter

* clock = NAND(PH1, pendingb)
* PH1 falling lifts the clock directly, so evaluation starts within a nanosecond at every
* corner. The reset waits for pendingb, so that the summer drives its plates again before the
* reset kickback arrives, and the L = 16 um nfet keeps that edge and its kickback slow.
XMCLOCKP1 clock PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCLOCKP2 clock pendingb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCLOCKN1 clock PH1 clockstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCLOCKN2 clockstack pendingb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair
* Two instances, so each draws its own mismatch. lvt keeps the pair well on when a jump of the
* input common mode leaves the summer's outputs near 0.7 V for some tens of cycles.
XMINP drainp INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINN drainn INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kickback neutralization
* Each gate sees the opposite drain through a MOS capacitor that inverts only once the drains
* are low, as the pair's own Cgd grows in triode. The cancellation is sharp in L, and 1.8 um
* gives the least kick at the summer output over the three corners.
XMNEUTP drainp INN drainp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNEUTN drainn INP drainn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail
* A minimum clocked switch keeps the clock feedthrough into the tail node small, and the
* device below it sets the current.
XMTAIL tail clock limit VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLIMIT limit VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cross-coupled inverters
* L = 0.5 um keeps the latch nfets' mismatch from adding to the offset of the pair
XMLATCHNP setb resetb drainp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLATCHNN resetb setb drainn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLATCHPP setb resetb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLATCHPN resetb setb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches
* Short gates hold little channel charge, which would otherwise lift the drains well above VDD
* as they turn off and delay the evaluation.
XMRSETB setb clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRRESETB resetb clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRDRAINP drainp clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRDRAINN drainn clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* decision detectors
* Each latch output drives one inverter, so its load does not depend on the state that the NAND
* latch holds. The switching point is low (0.36 to 0.39 of VDD), because near the common-mode
* dip of a slow decision both outputs pass VDD/2 together.
XMSETP set setb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSETN set setb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRESETP reset resetb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRESETN reset resetb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lock
* Once D and DB show the decision, the lock closes the NAND latch's inputs until the next
* reset, so nothing that moves the inputs afterwards (the summer's plates opening, the next
* stages switching) can change D. It is set on completion, set with DB low or reset with D low,
* not after a delay, so it never cuts off a latch still driving its loads.
XINVD D dlow VDD VSS inverter
XINVDB DB dblow VDD VSS inverter
* takenb = NOT(set AND dblow OR reset AND dlow)
XMTAKENP1 takenmid set VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTAKENP2 takenmid dblow VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTAKENP3 takenb reset takenmid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTAKENP4 takenb dlow takenmid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTAKENN1 takenb set takenset VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTAKENN2 takenset dblow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTAKENN3 takenb reset takenreset VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTAKENN4 takenreset dlow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINVTAKEN takenb taken_now VDD VSS inverter
* lock delay
* The lock waits about 2 ns (20 kOhm into 100 fF, two inverters) after completion. Without it
* the lock, the gated inputs and the NAND latch close a loop within a few hundred ps, and a
* simulator step longer than that loop could leave the lock latch in either state.
XRTAKEN taken_now taken_rc VSS sky130_fd_pr__res_high_po w=0.35 l=21.4
XCTAKEN taken_rc VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XDLYTAKENA taken_rc taken_rc_b VDD VSS inverter
XDLYTAKENB taken_rc_b taken VDD VSS inverter
* lock = NOR(resetting, lockb), lockb = NOR(taken, lock)
XINVCLOCK clock resetting VDD VSS inverter
XMLOCKP1 lockmid resetting VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLOCKP2 lock lockb lockmid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLOCKN1 lock resetting VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLOCKN2 lock lockb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLOCKBP1 lockbmid taken VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLOCKBP2 lockb lock lockbmid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLOCKBN1 lockb taken VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLOCKBN2 lockb lock VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* open = NOR(lock, resetting): the latch listens only while evaluating and unlocked
XMOPENP1 openmid lock VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMOPENP2 open resetting openmid VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMOPENN1 open lock VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOPENN2 open resetting VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gated latch inputs, active low: setn = NAND(set, open), resetn = NAND(reset, open)
XMSETNP1 setn set VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSETNP2 setn open VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSETNN1 setn set setnstack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSETNN2 setnstack open VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRESETNP1 resetn reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRESETNP2 resetn open VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRESETNN1 resetn reset resetnstack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRESETNN2 resetnstack open VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NAND latch
* 1 um devices drive the DAC switch gates and the logic buffer within a few ns
XMDP1 D setn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP2 D DB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN1 D setn dstack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN2 dstack DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDBP1 DB resetn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDBP2 DB D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDBN1 DB resetn dbstack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDBN2 dbstack D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator
