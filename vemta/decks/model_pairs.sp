* vemta model pairs through the gate-source rewriter, sample {sample}, seed {seed}
{library}
.include {include}
.option itl1=400 itl2=200

vsupply vdd 0 {vdd}
vgate gn 0 0
egate gp 0 vdd gn 1
vdrain dn 0 {vds_linear}
edrain dp 0 vdd dn 1

{devices}

{parameters}

.save {saves}

.control
set num_threads=1
set filetype=binary
set appendwrite
foreach temperature {temperatures}
  alterparam vemta_temp = $temperature
  reset
  set temp=$temperature
  alter vdrain dc={vds_linear}
  dc vgate 0 {vdd} {step}
  write {raw}
  alter vdrain dc={vdd}
  dc vgate 0 {vdd} {vdd}
  write {raw}
end
.endc
.end
