* cell_leakage {cells} at {corner}
* ------------------------------------------------------------------------------
*  cell_leakage.sp    supply currents of every cell in each static input state
* ------------------------------------------------------------------------------

{models}
{includes}
.temp {temp}

.param vdd={vdd} {state_params}
.options method={method} reltol={reltol} {options}

* each cell with its own supplies and input sources
{circuit}

{nodeset}

.save {saves}

.control
set filetype=binary
{points}
quit
.endc
.end
