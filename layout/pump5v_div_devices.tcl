# layout/pump5v_div_devices.tcl: writes the device cells of pump5v_div with the kit's own Magic
# generators into build/layout/pump5v_div_devices.gds (one instance each; layout/pump5v_div.py
# reads the cells, places and wires them). Sizes are those of cells/pump5v_div.spice.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pump5v_div_devices.tcl
load pump5v_div_devices -force
set step 80
source layout/gencell.tcl

# RESISTOR ROW
# 25 units and a dummy at each end, 1.17 um apart, no guard ring of its own (the block's
# substrate ring surrounds the row)
dev rrow res_high_po_0p69 w 0.69 l 69 nx 27 guard 0

# SPEED-UP PAIR
dev ct cap_mim_m3_1 w 15.8 l 15.8
dev cb cap_mim_m3_1 w 27.6 l 27.6

file mkdir build/layout
gds write build/layout/pump5v_div_devices.gds
quit -noprompt
