bank_hold: sample_bank hold droop and pair injection mismatch
* gmin below the kit's leakage; reltol for inj_diff_mv
.option gmin=1e-15 reltol=1e-5
xbank vc vref sh1r sh1s sh2r sh2s st1 st2 pre binr bins pd vdd 0 sample_bank
vdd vdd 0 {vdd}
vvref vref 0 0.30
* followers' input capacitance
cinr binr 0 26f
cins bins 0 26f
* vc levels, pair 2 shifted by t2
.param vrst=0.30 vsig=1.02 t2=159.5u
vvc vcs 0 pwl(0 {vrst} 2.8u {vrst} 3.0u {vsig} {t2-0.2u} {vsig} {t2} {vrst} {t2+2.8u} {vrst}
+ {t2+3.0u} {vsig})
rvc vcs vc 500
* controls
vpd pd_s 0 0
rpd pd_s pd 1k
vsh1r sh1r_s 0 pwl(0 0 0.5u 0 0.5002u {vdig} 2.5u {vdig} 2.5002u 0)
rsh1r sh1r_s sh1r 1k
vsh1s sh1s_s 0 pwl(0 0 3.5u 0 3.5002u {vdig} 6.0u {vdig} 6.0002u 0)
rsh1s sh1s_s sh1s 1k
vsh2r sh2r_s 0 pwl(0 0 {t2+0.5u} 0 {t2+0.5002u} {vdig} {t2+2.5u} {vdig} {t2+2.5002u} 0)
rsh2r sh2r_s sh2r 1k
vsh2s sh2s_s 0 pwl(0 0 {t2+3.5u} 0 {t2+3.5002u} {vdig} {t2+6.0u} {vdig} {t2+6.0002u} 0)
rsh2s sh2s_s sh2s 1k
vpre pre_s 0 pwl(0 {vdig} 158.0u {vdig} 158.0002u 0 159.0u 0 159.0002u {vdig}
+ {t2+158.0u} {vdig} {t2+158.0002u} 0 {t2+159.0u} 0 {t2+159.0002u} {vdig})
rpre pre_s pre 1k
vst1 st1_s 0 pwl(0 0 158.05u 0 158.0502u {vdig} 158.95u {vdig} 158.9502u 0)
rst1 st1_s st1 1k
vst2 st2_s 0 pwl(0 0 {t2+158.05u} 0 {t2+158.0502u} {vdig} {t2+158.95u} {vdig} {t2+158.9502u} 0)
rst2 st2_s st2 1k
.save v(xbank.cr1) v(xbank.cs1) v(xbank.cr2) v(xbank.cs2) v(binr) v(bins)
.tran 10n 319u
.control
set num_threads=1
run
meas tran h1a find v(xbank.cs1) at=7u
meas tran r1a find v(xbank.cr1) at=7u
meas tran h1b find v(xbank.cs1) at=157u
meas tran r1b find v(xbank.cr1) at=157u
meas tran os1 find v(bins) at=158.9u
meas tran or1 find v(binr) at=158.9u
meas tran h2a find v(xbank.cs2) at=166.5u
meas tran r2a find v(xbank.cr2) at=166.5u
meas tran h2b find v(xbank.cs2) at=316.5u
meas tran r2b find v(xbank.cr2) at=316.5u
meas tran os2 find v(bins) at=318.4u
meas tran or2 find v(binr) at=318.4u
let droop1_mv = 1000 * ((h1b - r1b) - (h1a - r1a))
let droop2_mv = 1000 * ((h2b - r2b) - (h2a - r2a))
let droop_mv = max(abs(droop1_mv), abs(droop2_mv))
let cds1_mv = 1000 * (os1 - or1)
let cds2_mv = 1000 * (os2 - or2)
let inj_signed_mv = (cds1_mv - 720) - (cds2_mv - 720)
let inj_diff_mv = abs(inj_signed_mv)
print droop1_mv droop2_mv droop_mv cds1_mv cds2_mv inj_signed_mv inj_diff_mv
rusage all
.endc
.end
