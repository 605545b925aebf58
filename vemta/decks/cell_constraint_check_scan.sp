* vemta {title}
.lib cornerMOSlv.lib {section}
.temp {temperature}

{subcircuit}

* the clock's capture edge has its midpoint at 4 ns; D's edge has its midpoint offset before it (setup)
* or after it (hold); a first clock edge at 0.5 ns stores the level that the test changes; the set and
* the scan pins stay at their quiet levels
.param offset={offset} vdd={vdd} clock={clock_ramp} data={data_ramp}
.param middle={{4e-9 - {sign}*offset*1e-9}}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vreset_b reset_b 0 pwl(0 0 20p 0 40p {{vdd}})
vclk clk 0 pwl(0 0 0.5n 0 0.52n {{vdd}} 0.9n {{vdd}} 0.92n 0 {{4e-9 - clock*0.5e-9}} 0 {{4e-9 + clock*0.5e-9}} {{vdd}})
vset_b set_b 0 {{vdd}}
vsce sce 0 0
vscd scd 0 0
vd d 0 pwl(0 {{{first}*vdd}} 1.0n {{{first}*vdd}} 1.02n {{{before}*vdd}} {{middle - data*0.5e-9}} {{{before}*vdd}} {{middle + data*0.5e-9}} {{{after}*vdd}})
xcell {connections} {cell}
{loads}

.save v(clk) v(d) v(reset_b) v(set_b) v(sce) v(scd) v(q) v(q_n) i(vvdd)

.control
set num_threads=1
set filetype=binary
set appendwrite
{steps}
.endc
.end
