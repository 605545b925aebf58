* vemta {title}
.lib cornerMOSlv.lib {section}
.temp {temperature}
.option method=gear trtol=0.15 chgtol=1e-16

{subcircuit}

.param {parameters}
vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
xcell {connections} {cell}
{loads}

.save {saves}

.control
set num_threads=1
set filetype=binary
set appendwrite
{steps}
.endc
.end
