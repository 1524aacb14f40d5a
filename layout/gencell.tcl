# Sourced by the device scripts after `set step`: each call of dev places one kit device cell,
# left to right, step um apart. In -dnull a generator places its instance only where a box is set.
set x 0
proc dev {name type args} {
    global x step
    box ${x}um 0 ${x}um 0
    eval magic::gencell sky130::sky130_fd_pr__$type $name $args
    set x [expr {$x + $step}]
}
