Coupling and Q of the RF and LO balun models at 5.8 GHz, windings alone
* Z-parameters with the other winding open: k = Im(Z21)/sqrt(Im(Z11)*Im(Z22)), Q = Im(Z)/Re(Z).
.include ../spice/balun.spice

* RF balun, 1:1
IRP 0 rp1 dc 0 ac 1
XRFP rp1 0 rs1 rct rs2 balun_coils lp=1n ls=1n
RRFP1 rs2 0 1g
RRFP2 rct 0 1g
IRS 0 rq1 dc 0 ac 1
XRFS rq0 0 rq1 rqct 0 balun_coils lp=1n ls=1n
RRFS1 rq0 0 1g
RRFS2 rqct 0 1g

* LO balun, 1:2
ILP 0 lp1 dc 0 ac 1
XLOP lp1 0 ls1 lct ls2 balun_coils lp=0.5n ls=2n
RLOP1 ls2 0 1g
RLOP2 lct 0 1g
ILS 0 lq1 dc 0 ac 1
XLOS lq0 0 lq1 lqct 0 balun_coils lp=0.5n ls=2n
RLOS1 lq0 0 1g
RLOS2 lqct 0 1g

.control
set num_threads=1
ac lin 1 5.8g 5.8g
let rf_coupling = imag(v(rs1)-v(rs2))/sqrt(imag(v(rp1))*imag(v(rq1)))
let rf_q_primary = imag(v(rp1))/real(v(rp1))
let rf_q_secondary = imag(v(rq1))/real(v(rq1))
let lo_coupling = imag(v(ls1)-v(ls2))/sqrt(imag(v(lp1))*imag(v(lq1)))
let lo_q_primary = imag(v(lp1))/real(v(lp1))
let lo_q_secondary = imag(v(lq1))/real(v(lq1))
print rf_coupling rf_q_primary rf_q_secondary lo_coupling lo_q_primary lo_q_secondary
.endc
.end
