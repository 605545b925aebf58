* vemta {title}
.lib cornerMOSlv.lib {section}
.temp {temperature}
{options}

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
