* vemta {title}
.lib cornerMOSlv.lib {section}
.temp {temperature}

{subcircuit}

vvdd vdd 0 {vdd}
vvss vss 0 0
v{pin} {pin} 0 dc 0 ac 1
xcell {connections} {cell}

.save v({pin}) v({output}) i(v{pin})

.control
set num_threads=1
set filetype=binary
set appendwrite
{steps}
.endc
.end
