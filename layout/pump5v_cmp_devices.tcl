# layout/pump5v_cmp_devices.tcl: writes every device cell of pump5v_cmp with the kit's own Magic
# generators into build/layout/pump5v_cmp_devices.gds (one instance each; layout/pump5v_cmp.py
# reads the cells, places and wires them). Sizes are those of cells/pump5v_cmp.spice.
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pump5v_cmp_devices.tcl
load pump5v_cmp_devices -force
set step 40
source layout/gencell.tcl
# tail (gate contact on top, so its source strip reaches the VSS rail below), input pair finger
# and its dummies, latch NMOS (gate contact on top)
dev mt nfet_01v8 w 3 l 0.15 nf 1 botc 0
dev mi nfet_01v8 w 5.25 l 0.5 nf 1
dev mln nfet_01v8 w 2 l 0.3 nf 1 botc 0
# PMOS under the VDD rail (latch 2/0.3, precharge 1/0.15): gate contact below only
dev mlp pfet_01v8 w 2 l 0.3 nf 1 topc 0
dev mpu pfet_01v8 w 1 l 0.15 nf 1 topc 0
# PMOS over the VDD rail (logic 1/0.15, output stage 2/0.15): gate contact above only
dev mpd pfet_01v8 w 1 l 0.15 nf 1 botc 0
dev mp2 pfet_01v8 w 2 l 0.15 nf 1 botc 0
# logic NMOS under the VSS rail (1/0.15, inverters 0.65/0.15): gate contact below only
dev mn1 nfet_01v8 w 1 l 0.15 nf 1 topc 0
dev mn0 nfet_01v8 w 0.65 l 0.15 nf 1 topc 0
# VREF capacitor: 2 x 2 units of 15.8 x 15.8 um
dev cr cap_mim_m3_1 w 15.8 l 15.8 nx 2 ny 2
file mkdir build/layout
gds write build/layout/pump5v_cmp_devices.gds
quit -noprompt
