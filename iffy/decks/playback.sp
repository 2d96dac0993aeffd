* playback {case} at {corner}
* ------------------------------------------------------------------------------
*  playback.sp    Thevenin ramp driver into the pi load of one tree, one load
*                 for each output edge
* ------------------------------------------------------------------------------

.param vdd={vdd} lead={lead}
.param t0_rise=0 dt_rise={placeholder} rd_rise=1k t0_fall=0 dt_fall={placeholder} rd_fall=1k
.options method={method} reltol={reltol} {options}

* rising edge from 0 V
vdrive_rise drive_rise 0 pwl(0 0 'lead+t0_rise' 0 'lead+t0_rise+dt_rise' 'vdd')
rd_rise drive_rise root_rise 'rd_rise'
{pi_rise}

* falling edge from VDD
vdrive_fall drive_fall 0 pwl(0 'vdd' 'lead+t0_fall' 'vdd' 'lead+t0_fall+dt_fall' 0)
rd_fall drive_fall root_fall 'rd_fall'
{pi_fall}

.save v(root_rise) v(root_fall)
.end
