denvmod model: both vgas from their bases to the sum tank in all 16 states, as five-port S-parameters
.include benches/model_chain.spice

* the ppf only feeds the base bias here: its outputs are ac grounded and each base takes its
* own port, so the model gets the gain from the base voltages the ppf would deliver. the
* output port across the sum tank is only a reference, the model takes it open. ports of
* 10 ohm keep their dc drop in the base current under 0.1% of the bias
vlo_p lo_p 0 0
vlo_n lo_n 0 0
xppf lo_p lo_n vb_vga feed_ip feed_in feed_qp feed_qn 0 ppf
chold_ip feed_ip 0 1n
chold_in feed_in 0 1n
chold_qp feed_qp 0 1n
chold_qn feed_qn 0 1n
vport_ip i_p feed_ip dc 0 ac 0 portnum 1 z0 10
vport_in i_n feed_in dc 0 ac 0 portnum 2 z0 10
vport_qp q_p feed_qp dc 0 ac 0 portnum 3 z0 10
vport_qn q_n feed_qn dc 0 ac 0 portnum 4 z0 10
vport_sum sum_p sum_n dc 0 ac 0 portnum 5 z0 10

* newton from the initial guess never converges here, so go straight to gmin stepping
.option noopiter

.control
set wr_singlescale
set wr_vecnames
.include benches/state_table.spice
op
let supply = v(vdd)
set vdd_level = "$&supply"

set k = 0
while $k < 16
  * steering pins of state k
  foreach pin i_pos0 i_pos1 i_pos2 i_neg0 i_neg1 i_neg2 i_dump0 i_dump1 i_dump2 q_pos0 q_pos1 q_pos2 q_neg0 q_neg1 q_neg2 q_dump0 q_dump1 q_dump2
    let level = $vdd_level * const.on_{$pin}[$k]
    alter va_$pin $&level
  end

  sp lin 3 24.0e9 24.25e9 0
  wrdata ports_{$k}.txt s_1_1 s_1_2 s_1_3 s_1_4 s_1_5 s_2_1 s_2_2 s_2_3 s_2_4 s_2_5 s_3_1 s_3_2 s_3_3 s_3_4 s_3_5 s_4_1 s_4_2 s_4_3 s_4_4 s_4_5 s_5_1 s_5_2 s_5_3 s_5_4 s_5_5

  let next = $k + 1
  set k = "$&next"
end
.endc
.end
