* constraint {cell} {data} and {enable} to {output} at {corner}
* ------------------------------------------------------------------------------
*  constraint.sp    latch setup, hold and pulse-width trials
* ------------------------------------------------------------------------------

{models}
.include "{netlist}"
.temp {temp}

.param vdd={vdd} load={load}
.param {breakpoints}
.options method={method} reltol={reltol} {options}

* supplies
{supplies}

* data and enable, rewritten for each trial
vdata data 0 pwl({data_wave})
venable enable 0 pwl({enable_wave})

xdut {ports} {cell}
cload out 0 'load'

.save v(data) v(enable) v(out)

.control
set filetype=binary
.endc
.end
