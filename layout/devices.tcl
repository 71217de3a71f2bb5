# Device cells from Magic's own sky130A generators, written as GDS into the
# folder given in the environment variable DEVICES.

cd $env(DEVICES)

proc device {name kind params} {
    load $name
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} $params {
        dict set p $key $value
    }
    sky130::sky130_fd_pr__${kind}_draw $p
    save $name
    gds write $name.gds
}

# MIM units
device mim_15p66 cap_mim_m3_1 {w 15.66 l 15.66}
device mim_13p99 cap_mim_m3_1 {w 13.99 l 13.99}
device mim_9p85 cap_mim_m3_1 {w 9.85 l 9.85}
device mim_6p92 cap_mim_m3_1 {w 6.92 l 6.92}
device mim_4p85 cap_mim_m3_1 {w 4.85 l 4.85}

# integrator2 and ota2 units
device mim_22p21 cap_mim_m3_1 {w 22.21 l 22.21}
device mim_11p03 cap_mim_m3_1 {w 11.03 l 11.03}
device mim_4p85 cap_mim_m3_1 {w 4.85 l 4.85}
device mim_3p4 cap_mim_m3_1 {w 3.4 l 3.4}

# Timing resistor, 386 um in nine legs, so that its ends lie at opposite
# corners. Magic counts each bend short, so the legs are drawn long enough
# that the extracted length is 386 um.
device res_timing res_high_po_0p35 {l 43.24 nx 9 snake 1 guard 0}

# Miller zero resistor
device res_zero res_high_po_0p35 {l 9.76 guard 0}

# comparator lock delay
device res_lock res_high_po_0p35 {l 21.4 guard 0}

quit -noprompt
