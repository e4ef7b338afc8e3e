* rmatch: series-plus-shunt resistance of the two bridge halves of rppd_array

* Each resistor carries the same test current into its A end, with its B end and
* the body on ground, so the bias and the body voltage are alike for all four.
xdut rsp_a 0 rpp_a 0 rsn_a 0 rpn_a 0 0 rppd_array
isp 0 rsp_a 10u
ipp 0 rpp_a 10u
isn 0 rsn_a 10u
ipn 0 rpn_a 10u

.control
op
let itest = 10e-6
let rsp = v(rsp_a) / itest
let rpp = v(rpp_a) / itest
let rsn = v(rsn_a) / itest
let rpn = v(rpn_a) / itest
let half_p = rsp + rpp
let half_n = rsn + rpn
let half_mismatch_pct = 100 * (half_p - half_n) / ((half_p + half_n) / 2)
print rsp rpp rsn rpn
print half_mismatch_pct
.endc
.end
