overload: frames far past full scale, and the frames around them (design review R8, R12, R13)
* Nine frames at 0.6, 1.2, 0.6, 1200, 0.6, 2.4, 5, 120 and 0.6 nA, each read in the next frame
* (a tenth frame at 0.6 nA carries the last read). Figures (benches/post.py overload):
*   over_margin_mv  the least reading of the 1200, 2.4, 5 and 120 nA frames less the 1.2 nA reading
*                   (an overload must never read darker than full scale);
*   recover_mv      each later 0.6 nA reading against the first, three lines: frame 3 (read while
*                   frame 4 is overloaded), frame 5 (after the 1200 nA frame), frame 9 (after 120 nA);
*   in_min_v        the lowest voltage of IN in the run (the detector's forward junction takes the
*                   photocurrent once the CTIA clips);
*   over_v          each overload frame's reading, in frame order (printed for the record).
* Frame n starts about ten + 5 us + (n - 1) x 100 us; the photocurrent steps 0.5 us into a frame,
* while RST is high, with 0.2 us edges.
.param ten=1.01u
.param toff=1
.param f1={ten+5.04u}
.include channel.inc
.include ../cells/clear_frame.spice
iph in vref pwl(0 0 {f1-2u} 0 {f1-1.8u} 0.6n
+ {f1+100.5u} 0.6n {f1+100.7u} 1.2n
+ {f1+200.5u} 1.2n {f1+200.7u} 0.6n
+ {f1+300.5u} 0.6n {f1+300.7u} 1200n
+ {f1+400.5u} 1200n {f1+400.7u} 0.6n
+ {f1+500.5u} 0.6n {f1+500.7u} 2.4n
+ {f1+600.5u} 2.4n {f1+600.7u} 5n
+ {f1+700.5u} 5n {f1+700.7u} 120n
+ {f1+800.5u} 120n {f1+800.7u} 0.6n)
.save v(outr) v(outs) v(st1) v(st2) v(in)
.tran 20n {f1+952u}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata overload.dat v(outr) v(outs) v(st1) v(st2) v(in)
.endc
.end
