kstep: reset-level step rejection at mid-scale (0.6 nA, about 0.36 V of signal)
.param iph=0.6n
.include kstep.inc
.end
