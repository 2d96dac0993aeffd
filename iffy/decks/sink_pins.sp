* sink_pins {cells} at {corner}
* ------------------------------------------------------------------------------
*  sink_pins.sp    input charge of the sink inverters on a full pulse from an
*                  ideal source, each output carrying the trees' sink load
* ------------------------------------------------------------------------------

{models}
{netlists}
.temp {temp}

.param vdd={vdd} t0={t0} ramp={ramp} width={width}
.options method={method} reltol={reltol} {options}

* supplies
{supplies}

* one ideal source and one inverter a cell
{instances}

.save {saves}

.control
set filetype=binary
.endc
.end
