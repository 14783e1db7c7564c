Replica core, RWL to SAE delay at trim codes 0 and 7
vdd vdd 0 {vdd}

* precharge released at 0.5 ns, then the replica wordline rises through
* about the output resistance of a wordline driver
vpre pre_source 0 pwl(0 0 0.5n 0 0.56n {vdd})
rpre0 pre_source pre_n0 1k
rpre7 pre_source pre_n7 1k
vrwl rwl_source 0 pwl(0 0 1n 0 1.06n {vdd})
rrwl0 rwl_source rwl0 1k
rrwl7 rwl_source rwl7 1k

xcode0 rwl0 pre_n0 0 0 0 sae0 rbl0 vdd 0 replica_core
xcode7 rwl7 pre_n7 vdd vdd vdd sae7 rbl7 vdd 0 replica_core

* eight sense amplifiers and the wire
csae0 sae0 0 60f
csae7 sae7 0 60f

.control
save vdd rwl0 rwl7 sae0 sae7 rbl0 rbl7
tran 2p 4n
let half = v(vdd)[0] / 2
meas tran delay0 trig v(rwl0) val=$&half rise=1 targ v(sae0) val=$&half rise=1
meas tran delay7 trig v(rwl7) val=$&half rise=1 targ v(sae7) val=$&half rise=1
let code0 = 1e12 * delay0
let code7 = 1e12 * delay7
let span = code7 - code0
echo "code0_delay_ps = $&code0"
echo "code7_delay_ps = $&code7"
echo "trim_span_ps = $&span"
.endc
.end
