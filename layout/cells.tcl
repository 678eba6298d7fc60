# Core device cells from the PDK generators

proc write_device {name type params} {
    cellname create $name
    load $name -silent
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    gds write build/cells/$name.gds
    puts "cells: wrote build/cells/$name.gds"
}

# Put metal1 on the top side of each guard ring for the body tie
set ring {viagt 100}

# Power stage switches, w per finger
write_device pfet_5x4 sky130_fd_pr__pfet_01v8 [dict merge $ring {w 5 l 0.15 nf 4}]
write_device pfet_4x4 sky130_fd_pr__pfet_01v8 [dict merge $ring {w 4 l 0.15 nf 4}]
write_device pfet_5x8 sky130_fd_pr__pfet_01v8 [dict merge $ring {w 5 l 0.15 nf 8}]
write_device nfet_5x1 sky130_fd_pr__nfet_01v8 [dict merge $ring {w 5 l 0.15 nf 1}]
write_device nfet_5x2 sky130_fd_pr__nfet_01v8 [dict merge $ring {w 5 l 0.15 nf 2}]

# Drivers and restore pairs
write_device pfet_4 sky130_fd_pr__pfet_01v8 [dict merge $ring {w 4 l 0.15 nf 1}]
write_device pfet_2 sky130_fd_pr__pfet_01v8 [dict merge $ring {w 2 l 0.15 nf 1}]
write_device nfet_2 sky130_fd_pr__nfet_01v8 [dict merge $ring {w 2 l 0.15 nf 1}]
write_device nfet_1 sky130_fd_pr__nfet_01v8 [dict merge $ring {w 1 l 0.15 nf 1}]

# Thick-oxide holds
write_device pfet_hv_0p42 sky130_fd_pr__pfet_g5v0d10v5 [dict merge $ring {w 0.42 l 0.5 nf 1}]
write_device nfet_hv_0p42 sky130_fd_pr__nfet_g5v0d10v5 [dict merge $ring {w 0.42 l 0.5 nf 1}]
write_device nfet_hv_2 sky130_fd_pr__nfet_g5v0d10v5 [dict merge $ring {w 2 l 0.5 nf 1}]

# MIM capacitors, named by side in um
foreach side {24.85 27.24 8.36 13.99 15.66 5.33 8.51 15.18 19.85 7.6 9.85} {
    write_device mim_[string map {. p} $side] sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]
}

# One straight res_xhigh_po segment each
write_device res_294 sky130_fd_pr__res_xhigh_po_0p35 {w 0.35 l 294 nx 1 guard 0}
write_device res_147 sky130_fd_pr__res_xhigh_po_0p35 {w 0.35 l 147 nx 1 guard 0}

quit -noprompt
