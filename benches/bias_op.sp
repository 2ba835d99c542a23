start-up and operating point of talc_bias
.include cells/talc_bias.spice

* SUPPLIES AND REFERENCE
Vdd VDD 0 pwl(0 0 10u {vdd})
Vrefsupply REFSUPPLY 0 pwl(0 0 10u {vdd})
Iref REFSUPPLY IREF pwl(0 0 10u 1u)
Vloadsupply LOADSUPPLY 0 pwl(0 0 10u {vdd})
Vcommon COMMON 0 pwl(0 0 10u {0.5*vdd})

Xbias VDD 0 IREF VCN VCP VBN VBQ talc_bias

* CORE LOADS
Xfeedback COMMON VCN COMMON 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6
Xtails LOADSUPPLY VBN 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30
Xqsources 0 VBQ LOADSUPPLY LOADSUPPLY sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30

.control
save v(vcn) v(vbn) v(vbq) v(xbias.sense) v(xbias.reference) v(xbias.foot) v(xbias.common) i(vdd)
tran 0.1u 300u 0 0.2u

* FINAL STATE
meas tran vcn_end find v(vcn) at=300u
meas tran vbn_end find v(vbn) at=300u
meas tran vbq_end find v(vbq) at=300u
meas tran sense_end find v(xbias.sense) at=300u
meas tran reference_end find v(xbias.reference) at=300u
meas tran foot_end find v(xbias.foot) at=300u
meas tran common_end find v(xbias.common) at=300u
meas tran idd_avg avg i(vdd) from=250u to=300u
let ref_drop_mv = (reference_end - foot_end) * 1e3
let replica_drop_mv = (sense_end - foot_end) * 1e3
let drop_error_pct = 100 * (replica_drop_mv - ref_drop_mv) / ref_drop_mv
let midpoint_offset_mv = ((sense_end + foot_end) / 2 - common_end) * 1e3
let idd_ua = -idd_avg * 1e6

* SETTLING
let vcn_error = abs(v(vcn) - vcn_end)
let vbn_error = abs(v(vbn) - vbn_end)
let vbq_error = abs(v(vbq) - vbq_end)
meas tran vcn_last when vcn_error=0.01 cross=last
meas tran vbn_last when vbn_error=0.01 cross=last
meas tran vbq_last when vbq_error=0.01 cross=last
let settle_at = vcn_last
if vbn_last gt settle_at
  let settle_at = vbn_last
end
if vbq_last gt settle_at
  let settle_at = vbq_last
end
let settle_us = (settle_at - 10u) * 1e6

* LIVE STATE
* A dead bias shows no drop across the reference and no supply current. Ask for two thirds of
* the 60 mV drop, most of the 2.5 uA that the copies draw from VDD, and a servo that has closed.
let live = (ref_drop_mv gt 40) and (idd_ua gt 2) and (abs(drop_error_pct) lt 5)

echo "settle_us = $&settle_us"
echo "vcn_v = $&vcn_end"
echo "vbn_v = $&vbn_end"
echo "vbq_v = $&vbq_end"
echo "ref_drop_mv = $&ref_drop_mv"
echo "replica_drop_mv = $&replica_drop_mv"
echo "drop_error_pct = $&drop_error_pct"
echo "midpoint_offset_mv = $&midpoint_offset_mv"
echo "idd_ua = $&idd_ua"
echo "live_state = $&live"
.endc
.end
