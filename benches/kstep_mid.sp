kstep_mid: reset-level steps, six frames at mid-scale
.param ten=1.01u
.param toff=1
.param f1={ten+5.04u}
.param iph1=0.6n
.param iph2=0.6n
.param tstop={f1+652u}
.include kstep.inc
.end
