# Rigtap core: unit devices from the kit's own Magic generators, one GDS each.
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/devices.tcl
# The klayout.db script (layout/core.py) reads them back, places and wires them.
set out build/layout/devices
file mkdir $out

proc unit {name gen params} {
    global out
    load $name -silent
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    gds write $out/$name.gds
}

# string column: 34 units w 1.41 l 1.3 side by side, guard ring of substrate ties
unit column sky130_fd_pr__res_high_po_1p41 {l 1.3 nx 34 guard 1}

# tree gates, level 0..4: w is per finger; n 8 fingers at level 0, else 4; p 4 at level 0, else 2
unit tg0n sky130_fd_pr__nfet_01v8_lvt {w 1.875 l 0.15 nf 8 guard 0}
unit tg0p sky130_fd_pr__pfet_01v8_lvt {w 2.5 l 0.35 nf 4 guard 0 topc 0}
unit tg1n sky130_fd_pr__nfet_01v8_lvt {w 4.375 l 0.15 nf 4 guard 0}
unit tg1p sky130_fd_pr__pfet_01v8_lvt {w 5.5 l 0.35 nf 2 guard 0 topc 0}
unit tg2n sky130_fd_pr__nfet_01v8_lvt {w 5.0 l 0.15 nf 4 guard 0}
unit tg2p sky130_fd_pr__pfet_01v8_lvt {w 6.25 l 0.35 nf 2 guard 0 topc 0}
unit tg3n sky130_fd_pr__nfet_01v8_lvt {w 5.625 l 0.15 nf 4 guard 0}
unit tg3p sky130_fd_pr__pfet_01v8_lvt {w 6.75 l 0.35 nf 2 guard 0 topc 0}
unit tg4n sky130_fd_pr__nfet_01v8_lvt {w 6.5 l 0.15 nf 4 guard 0}
unit tg4p sky130_fd_pr__pfet_01v8_lvt {w 7.5 l 0.35 nf 2 guard 0 topc 0}

# bit driver inverters
unit drvn sky130_fd_pr__nfet_01v8 {w 3 l 0.15 nf 1 guard 0 botc 0}
unit drvp sky130_fd_pr__pfet_01v8 {w 6 l 0.15 nf 1 guard 0 topc 0}
quit -noprompt
