Derate chain of kit standard cells
* The flow bench puts the models, the corner, vdd and the kit's standard-cell SPICE ahead of this.

* SUPPLY AND STIMULUS
vsup vdd 0 {vdd}
vgnd vss 0 0
vin in 0 pulse(0 {vdd} 1n 100p 100p 5n 12n)
vgate gate_n 0 0
vreset reset_b 0 {vdd}

* CHAIN
* The latch is held transparent, so its D to Q arc is in the chain. Each NAND has its other input
* high, so the chain does not invert after the latch in pairs of stages.
xshape d in vdd vss sg13g2_inv_1
xlatch q d gate_n reset_b vdd vss sg13g2_dllrq_1
xinv1 n1 q vdd vss sg13g2_inv_1
xnand1 n2 n1 vdd vdd vss sg13g2_nand2_1
xinv2 n3 n2 vdd vss sg13g2_inv_1
xnand2 n4 n3 vdd vdd vss sg13g2_nand2_1
xinv3 n5 n4 vdd vss sg13g2_inv_1
xnand3 out n5 vdd vdd vss sg13g2_nand2_1
xload spare out vdd vss sg13g2_inv_1

.csparam vsup={vdd}

.control
tran 2p 14n
let half = vsup/2
meas tran rise_s trig v(d) val=half rise=1 targ v(out) val=half rise=1
meas tran fall_s trig v(d) val=half fall=1 targ v(out) val=half fall=1
if (rise_s > 0) & (fall_s > 0)
  let chain_delay_ps = 0.5*(rise_s + fall_s)*1e12
  print chain_delay_ps
else
  echo "derate_chain: a chain edge was not measured"
end
.endc

.end
