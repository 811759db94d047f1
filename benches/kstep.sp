kstep: reset-level steps, six frames at mid-scale then six at full scale
.param ten=1.01u
.param toff=1
.param f1={ten+5.04u}
.param iph1=0.6n
.param iph2=1.2n
.param tstop={f1+1252u}
.include kstep.inc
.end
