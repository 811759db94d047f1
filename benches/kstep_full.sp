kstep_full: reset-level step rejection at full scale (1.2 nA, about 0.72 V of signal)
* Second review, case 2: the step moves both held samples, so the error is 20 mV times the
* difference of follower S's local slope at the signal level and follower R's at the reset level;
* mid-scale alone does not show a level where one input pair hands over to the other.
.param iph=1.2n
.include kstep.inc
.end
