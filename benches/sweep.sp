denvmod sweep: S-parameters of all 16 states from 22 to 26.5 GHz, for the datasheet curves
.include benches/harness.spice

* lo and output ports, mixer capacitance
vlo lo_p lo_n dc 0 ac 1 portnum 1 z0 100
vout out_p out_n dc 0 ac 0 portnum 2 z0 100
cmixer out_p out_n 60f

* as in the states bench, newton from the initial guess does not converge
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
  foreach pin i_pos0 i_pos1 i_pos2 i_neg0 i_neg1 i_neg2 i_dump0 i_dump1 i_dump2 q_pos0 q_pos1 q_pos2 q_neg0 q_neg1 q_neg2 q_dump0 q_dump1 q_dump2
    let level = $vdd_level * const.on_{$pin}[$k]
    alter va_$pin $&level
  end

  op
  sp lin 46 22.0e9 26.5e9 0
  if $k < 10
    wrdata sweep_0{$k}.txt s_1_1 s_2_1 s_1_2 s_2_2
  else
    wrdata sweep_{$k}.txt s_1_1 s_2_1 s_1_2 s_2_2
  end
  let next = $k + 1
  set k = "$&next"
end
echo "sweep_states = $k"
.endc
.end
