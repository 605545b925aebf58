* vemta {title}
.lib cornerMOSlv.lib {section}
.temp {temperature}

{subcircuit}

vvdd vdd 0 {vdd}
vvss vss 0 0
{sources}
xcell {connections} {cell}

* the logic levels that the transient left, so that the operating point keeps the stored value
.nodeset {nodeset}

.save {saves}

.control
set num_threads=1
set filetype=binary
op
write out.raw
.endc
.end
