* vemta {title}
.lib cornerMOSlv.lib {section}
.temp {temperature}

{subcircuit}

* the clock's rising edge has its midpoint at 4 ns; the enable's edge has its midpoint offset before it
* (setup) or after it (hold); the clock is low before, so the latch is transparent until the edge
.param offset={offset} vdd={vdd} clock={clock_ramp} data={data_ramp}
.param middle={{4e-9 - {sign}*offset*1e-9}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vclk clk 0 pwl(0 0 {{4e-9 - clock*0.5e-9}} 0 {{4e-9 + clock*0.5e-9}} {{vdd}})
v{pin} {pin} 0 pwl(0 {{{before}*vdd}} {{middle - data*0.5e-9}} {{{before}*vdd}} {{middle + data*0.5e-9}} {{{after}*vdd}})
v{other} {other} 0 0
xcell {connections} {cell}
c{output} {output} 0 {load}p

.save v(clk) v({pin}) v({other}) v({output}) i(vvdd)

.control
set num_threads=1
set filetype=binary
set appendwrite
{steps}
.endc
.end
