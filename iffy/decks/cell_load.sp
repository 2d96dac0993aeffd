* cell_load {cell} {related} to {output} at {corner}
* ------------------------------------------------------------------------------
*  cell_load.sp    one arc into a lumped load, many points
* ------------------------------------------------------------------------------

{models}
.include "{netlist}"
.temp {temp}

.param vdd={vdd} t0={t0} edge={edge} ramp={ramp} width={width} load={load}
.options method={method} reltol={reltol} {options}

* supplies
{supplies}

* related and side pins
{inputs}

xdut {ports} {cell}
cload out 0 'load'

.save v(in) v(out) i(vin) {saves}

.control
set filetype=binary
.endc
.end
