denvmod stability: S-parameters from 1 to 60 GHz in all 16 states, for the stability factor mu
.include benches/harness.spice

* lo and output ports, mixer capacitance
vlo lo_p lo_n dc 0 ac 1 portnum 1 z0 100
vout out_p out_n dc 0 ac 0 portnum 2 z0 100
cmixer out_p out_n 60f

* newton from the initial guess never converges here, so go straight to gmin stepping
.option noopiter
.csparam supply_v = {vdd}

.control
set wr_singlescale
set wr_vecnames
.include benches/state_table.spice

set k = 0
while $k < 16
  foreach pin i_pos0 i_pos1 i_pos2 i_neg0 i_neg1 i_neg2 i_dump0 i_dump1 i_dump2 q_pos0 q_pos1 q_pos2 q_neg0 q_neg1 q_neg2 q_dump0 q_dump1 q_dump2
    let level = const.supply_v * const.on_{$pin}[$k]
    alter va_$pin $&level
  end

  * sp solves its own operating point
  * 200 points a decade (a step of 1.2 %). the start is 60 GHz / 10^(356 / 200), so that the
  * last point of the log grid falls on 60 GHz.
  sp dec 200 0.9957521e9 60.1e9 0
  if $k < 10
    wrdata wide_0{$k}.txt s_1_1 s_2_1 s_1_2 s_2_2
  else
    wrdata wide_{$k}.txt s_1_1 s_2_1 s_1_2 s_2_2
  end
  destroy all
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
