* cell_tree {cell} {related} to {output} at {corner}
* ------------------------------------------------------------------------------
*  cell_tree.sp    one arc of a cell into RC trees side by side, each behind its
*                  own cell instance, with the kit's inverters at the sinks
* ------------------------------------------------------------------------------

{models}
{netlists}
{trees}
.temp {temp}

.param vdd={vdd} t0={t0} edge={edge} ramp={ramp} width={width} lead={lead} tick={tick}
.options method={method} reltol={reltol} {options}

* supplies
{supplies}

* related and side pins, shared by every instance
{inputs}

* cells, trees, sinks and the sinks' loads
{instances}

.save {saves}

.control
set filetype=binary
.endc
.end
