* iffy step bench
* ------------------------------------------------------------------------------
*  step_tree.sp    ideal step behind a resistor into linear RC trees
* ------------------------------------------------------------------------------

{includes}

* ------------------------------------------------------------------------------
*  Source and trees
* ------------------------------------------------------------------------------

Vstep supply 0 dc {vdd}
{instances}

* ------------------------------------------------------------------------------
*  Initial state and transient
* ------------------------------------------------------------------------------

* The operating point is skipped (uic) and every capacitor starts at 0 V with
* the source already at VDD, so the trees see a true step and no ramp.
{initial}
.options method=gear

.control
set num_threads=1
set filetype=binary
tran {tmax} {stop} 0 {tmax} uic
write {raw} {vectors}
quit
.endc

.end
