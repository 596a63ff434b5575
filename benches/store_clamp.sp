Wacten zero-phase clamp settling after power-up

VDDA vdda 0 {vdd}
VPON pon 0 pulse(0 {vdd} 10n 200p 200p 1u 2u)
VPONB ponb 0 pulse({vdd} 0 10n 200p 200p 1u 2u)
VCLAMP clamp 0 pulse(0 {vdd} 10n 200p 200p 40n 2u)
VCLAMPB clampb 0 pulse({vdd} 0 10n 200p 200p 40n 2u)

* rectifier outputs falling by a volt after power-up, through the rectifier's load
VENV env_s 0 pwl(0 2.8 10n 2.8 30n 1.8)
VTHR thr_s 0 pwl(0 2.8 10n 2.8 30n 1.8)
RENV env_s env 29k
RTHR thr_s thr 29k

XSTORE vdda 0 env thr envz thrz clamp clampb pon ponb wk_store

* follower inputs
CENVZ envz 0 100f
CTHRZ thrz 0 100f

.control
* failing values, kept if a measure does not run
let envz_edge = 10
let thrz_late = 10
let envz_late = 0
let mid_settled = 0

tran 20p 300n
meas tran envz_edge find v(envz) at=50.2n
meas tran envz_late find v(envz) at=60.4n
meas tran thrz_late find v(thrz) at=60.4n
meas tran mid_settled find v(xstore.mid) at=300n
let mid_err_mv = abs(envz_edge - mid_settled)*1e3
let mismatch_mv = abs(envz_late - thrz_late)*1e3
echo "mid_err_mv = $&mid_err_mv"
echo "mismatch_mv = $&mismatch_mv"
.endc
.end
