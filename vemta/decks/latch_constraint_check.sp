* vemta {title}
.lib cornerMOSlv.lib {section}
.temp {temperature}

{subcircuit}

* GATE is high from the start and its closing edge has its midpoint at {close} ns; D's tested edge has its
* midpoint offset before it (setup) or after it (hold); a first D edge at 1 ns writes the level that a hold keeps
.param offset={offset} vdd={vdd} gate={gate_ramp} data={data_ramp}
.param middle={{{close}e-9 - {sign}*offset*1e-9}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vgate gate 0 pwl(0 {{vdd}} {{{close}e-9 - gate*0.5e-9}} {{vdd}} {{{close}e-9 + gate*0.5e-9}} 0)
vd d 0 pwl(0 {{{first}*vdd}} 1.0n {{{first}*vdd}} 1.02n {{{before}*vdd}} {{middle - data*0.5e-9}} {{{before}*vdd}} {{middle + data*0.5e-9}} {{{after}*vdd}})
xcell {connections} {cell}
{loads}

.save v(gate) v(d) v(q) i(vvdd)

.control
set num_threads=1
set filetype=binary
set appendwrite
{steps}
.endc
.end
