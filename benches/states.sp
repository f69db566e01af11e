denvmod states: operating point and S-parameters in all 16 states
.include benches/harness.spice

* lo and output ports, mixer capacitance
vlo lo_p lo_n dc 0 ac 1 portnum 1 z0 100
vout out_p out_n dc 0 ac 0 portnum 2 z0 100
cmixer out_p out_n 60f

* newton from the initial guess never converges here, so go straight to gmin stepping
.option noopiter
* sp keeps its own operating point as a plot, read below in place of a separate op
.option keepopinfo
.csparam supply_v = {vdd}

.control
set wr_singlescale
set wr_vecnames
.include benches/state_table.spice
set vce_min = 10
set iref_pin = 0

set k = 0
while $k < 16
  * steering pins of state k
  foreach pin i_pos0 i_pos1 i_pos2 i_neg0 i_neg1 i_neg2 i_dump0 i_dump1 i_dump2 q_pos0 q_pos1 q_pos2 q_neg0 q_neg1 q_neg2 q_dump0 q_dump1 q_dump2
    let level = const.supply_v * const.on_{$pin}[$k]
    alter va_$pin $&level
  end

  * only this state's plots exist here, so a failed sp leaves const current and stops the run
  sp lin 3 24.0e9 24.25e9 0
  set sp_plot = $curplot
  strcmp stale $sp_plot const
  if $stale = 0
    echo "error: state $k has no sp plot"
    quit 1
  end
  if $k < 10
    wrdata sp_0{$k}.txt s_1_1 s_2_1 s_1_2 s_2_2
  else
    wrdata sp_{$k}.txt s_1_1 s_2_1 s_1_2 s_2_2
  end

  * operating point of this sp
  setplot previous
  strcmp stale $curplot $sp_plot
  strcmp constants $curplot const
  if $stale = 0 or $constants = 0
    echo "error: state $k has no operating point plot"
    quit 1
  end

  * every conducting npn13G2 but the widlar and the limiter's three has its emitter on vss, and
  * the driver's neutralising copies sit with emitter and base at vss through rppd, collector on
  * out_p or out_n
  let vce = v(xdut.xbias.xcore.ref)
  foreach node xdut.xbias.xcore.vbe xdut.xcore.col_ia xdut.xcore.col_ib xdut.xcore.col_qa xdut.xcore.col_qb out_p out_n
    if v($node) < vce
      let vce = v($node)
    end
  end
  let widlar_vce = v(xdut.xbias.xcore.ptat) - v(xdut.xbias.xcore.wemit)
  if widlar_vce < vce
    let vce = widlar_vce
  end

  * the driver's overdrive sense pair and its replica sit on emitter resistors of about 130 ohm
  let sense_p_vce = v(xdut.xcore.xdrv.sense) - v(xdut.xcore.xdrv.se_p)
  let sense_n_vce = v(xdut.xcore.xdrv.sense) - v(xdut.xcore.xdrv.se_n)
  let replica_vce = v(xdut.xcore.xdrv.replica) - v(xdut.xcore.xdrv.se_r)
  if sense_p_vce < vce
    let vce = sense_p_vce
  end
  if sense_n_vce < vce
    let vce = sense_n_vce
  end
  if replica_vce < vce
    let vce = replica_vce
  end
  if vce < $vce_min
    set vce_min = "$&vce"
  end
  if $k = 0
    let pin_voltage = v(iref)
    set iref_pin = "$&pin_voltage"
    let supply_current = -1e3 * i(vdd)
    set supply_ma = "$&supply_current"
  end

  destroy all
  let next = $k + 1
  set k = "$&next"
end

echo "vce_min_v = $vce_min"
echo "iref_pin_v = $iref_pin"
echo "supply_ma = $supply_ma"
.endc
.end
