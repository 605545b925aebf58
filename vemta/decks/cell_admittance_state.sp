* vemta {title}
.lib cornerMOSlv.lib {section}
.temp {temperature}

{subcircuit}

vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
v{pin} {pin} 0 dc 0 ac 1
xcell {connections} {cell}

* the logic levels of the state, so that every operating point of the sweep keeps the stored value
.nodeset {nodeset}

.save i(v{pin}) {outputs}

.control
set num_threads=1
set filetype=binary
set appendwrite
{steps}
.endc
.end
