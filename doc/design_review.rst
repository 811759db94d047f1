Second review of the plan: cases that held
==========================================

Cases from the second review of the plan (found by reading the plan and the specification), each
checked by the shortest simulation that shows it. Only the cases that held for the plan are entered
here; each names what now guards it.

1. The wake-up row could not see the CTIA or the sample bank
------------------------------------------------------------

The plan's wake bench stopped at 30 us and judged only OUTR and OUTS. In the wake-up state PRE
holds both follower inputs at VREF, and the first read comes in frame 2, so the row only ever saw
the followers buffering VREF: a CTIA that took 20 us to start would have passed it, while frame 1's
reset sample (taken 10 us after release) and so the first reading after wake-up were wrong. No
other bench started from power-down.

Now: every channel bench starts in power-down: its operating point at time zero is solved with PD
high (benches/channel.inc; before this the bridges gave PD low there, a fully biased start), and the
sequencer holds PD high until the deck enables it (5 us in the wake bench). Two project rows:
``wake_vc`` (wake.vc_wake_mv <= 1 mV: VC 5 us after PD falls against the end of frame 1's reset)
and ``first_frame`` (frames.first_frame_mv <= 1 mV: frame 1's dark reading against frame 3's).
Shown at tt on the schematic: from a power-down start, wake_us 2.14, vc_wake_mv 0.0005, first_frame_mv
0.096 (signoff sim, one run each); the CI run judges them at every corner.

2. Reset-step rejection was tested at one signal level only
-----------------------------------------------------------

A 20 mV reset step moves both held samples, so the CDS error is 20 mV times the difference of
follower S's local slope at the signal level and follower R's at the reset level. kstep's frames are
mid-scale; a pair handover elsewhere (a 1.2 mV offset change over 40 mV is a 3% local slope, 0.6 mV
of shift) would pass kstep, bufdc (1.8 mV) and linearity (3.6 mV).

Now: bufdc sweeps both followers in 1 mV steps and prints ``kstep_pred_mv``, the reset-step error
that the two DC transfers predict at the worst signal level, and ``kstep_pred_at_v``, that level
(project row ``kstep_pred`` <= 0.5 mV at every corner); ``kstep_full`` runs the whole kstep at full
scale (project row ``reset_step_full``), beside the locked mid-scale ``kstep``.
