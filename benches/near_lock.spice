* Whole loop run near its own lock: estimate stages, then the settled run.
* The deck that includes this sets runs, supply1, supply2, stages, tcoarse,
* spare_periods, accuracy, periods and the presets below.
.include benches/harness.spice

vsup vdd 0 {vrun}
vio vio 0 {vrun}
ven en_src 0 {vrun}
vtm tm_src 0 0
vvt vt_src 0 0.6
xh vdd vio en_src tm_src vt_src fout harness

* Every slow node starts from a copy of an earlier run, taken just after a
* rising drive edge: the bridge capacitors, integrator, hold, vcm and ring.
* The divider's flops are preset to the state that such an edge enters,
* because their operating point otherwise falls either way and a copy
* taken in the wrong quarter kicks the integrator by 17 mV.
* The OTA's Miller node is copied too: taken from the operating point, a
* millivolt at its input puts it near a rail, and the output slews by
* 10 to 300 mV at the start. The release timer starts run out.
.ic v(xh.xdut.vint)={vint0} v(xh.xdut.xzoh.ha)={ha0} v(xh.xdut.xzoh.hb)={hb0}
+ v(xh.xdut.sum)={sum0} v(xh.xdut.vcm)={vcm0}
+ v(xh.xdut.xint.xa.n1)={miller0} v(xh.xdut.xint.xa.cz)={cz0}
+ v(xh.xdut.xbridge.rp1)={rp0} v(xh.xdut.xbridge.xp)={xp0}
+ v(xh.xdut.xbridge.rn1)={rn0} v(xh.xdut.xbridge.xn)={xn0}
+ v(xh.xdut.xvco.n1)={n10} v(xh.xdut.xvco.n2)={n20} v(xh.xdut.xvco.n3)={n30}
+ v(xh.xdut.xdiv.xff1.net5)={vrun} v(xh.xdut.xdiv.xff1.net2)=0
+ v(xh.xdut.xdiv.xff1.net4)={vrun} v(xh.xdut.xdiv.xff1.net6)=0
+ v(xh.xdut.xdiv.xff2.net5)=0 v(xh.xdut.xdiv.xff2.net2)={vrun}
+ v(xh.xdut.xdiv.xff2.net4)=0 v(xh.xdut.xdiv.xff2.net6)={vrun}
+ v(xh.xdut.xint.xn.timer)={vrun}

.save v(xh.xdut.drive_p) v(xh.xdut.chop) v(xh.xdut.vctrl) v(xh.xdut.vint) i(vsup)
+ v(xh.xdut.xzoh.ha) v(xh.xdut.xzoh.hb) v(xh.xdut.sum) v(xh.xdut.vcm)
+ v(xh.xdut.xint.xa.n1) v(xh.xdut.xint.xa.cz)
+ v(xh.xdut.xbridge.rp1) v(xh.xdut.xbridge.xp) v(xh.xdut.xbridge.rn1) v(xh.xdut.xbridge.xn)
+ v(xh.xdut.xvco.n1) v(xh.xdut.xvco.n2) v(xh.xdut.xvco.n3)
.csparam runs={runs}
.csparam supply1={supply1}
.csparam supply2={supply2}
.csparam stages={stages}
.csparam tcoarse={tcoarse}
.csparam spare_periods={spare_periods}
.csparam accuracy={accuracy}
.csparam periods={periods}
* At the project's reltol of 2e-4 the loop's period scatters by up to 2.8e-5
* from one period to the next at typical, which hides settling to 3e-5.
* At 1e-4 it scatters by 7e-6, for about a third more CPU per microsecond.
.options klu reltol=1e-4
.tran 5n {tcoarse}

.control
set numdgt=10
set wr_singlescale
set wr_vecnames

* estimate limits
* A window ratio above trust leaves the extrapolation to a small difference
* of two steps, so the estimate goes at most trust/(1 - trust) = 4 steps on
* and the next stage measures again over longer windows.
let trust = 0.8
let window_most = 4
let margin = 1.1

* Vectors that outlive a run must be made before the first one, in the
* constant plot.
let n_run = 0
let v_supply = 0
let n_stage = 0
let is_final = 0
let is_done = 0
let t_length = 0
let t_period = 0
let n_window = 1
let e_miss = 0
let t_tau = 0
let v_estimate = 0
let f_estimate = 0
let t_settle = 0
let t_total = 0
while const.n_run < runs
  let const.v_supply = supply1
  if const.n_run > 0
    let const.v_supply = supply2
  end
  alterparam vrun = $&const.v_supply
  let const.n_stage = 0
  let const.is_final = 0
  let const.is_done = 0
  let const.n_window = 1
  let const.t_length = tcoarse
  if const.n_run > 0
    let const.t_length = (3 + spare_periods)*margin*const.t_period
  end

  * estimate stages, then the settled run
  while const.is_done < 1
    reset
    tran 5n $&const.t_length
    let const.t_total = const.t_total + const.t_length
    let half = const.v_supply/2
    if const.is_final > 0
      if const.n_run < 1
        wrdata loop_run1.txt v(xh.xdut.drive_p) v(xh.xdut.chop) v(xh.xdut.vctrl) v(xh.xdut.vint) i(vsup)
      else
        wrdata loop_run2.txt v(xh.xdut.drive_p) v(xh.xdut.chop) v(xh.xdut.vctrl) v(xh.xdut.vint) i(vsup)
      end
    end

    * the last 3 n_window + 1 rising drive edges, walking back from the end
    let n_edges = 3*const.n_window + 1
    let edges = vector(n_edges)
    let k = n_edges - 1
    meas tran edge when v(xh.xdut.drive_p)=half rise=LAST
    let edges[k] = edge
    while k > 0
      let before = edges[k] - 10n
      meas tran edge when v(xh.xdut.drive_p)=half rise=LAST to=$&before
      let k = k - 1
      let edges[k] = edge
    end

    * three windows of n_window periods, and the last period alone
    let index = const.n_window
    let c1 = edges[index]
    let index = 2*const.n_window
    let c2 = edges[index]
    let index = n_edges - 2
    let c_last = edges[index]
    let index = n_edges - 1
    let c3 = edges[index]
    let c0 = edges[0]
    meas tran v1 avg v(xh.xdut.vctrl) from=$&c0 to=$&c1
    meas tran v2 avg v(xh.xdut.vctrl) from=$&c1 to=$&c2
    meas tran v3 avg v(xh.xdut.vctrl) from=$&c2 to=$&c3
    meas tran v_last avg v(xh.xdut.vctrl) from=$&c_last to=$&c3
    let f1 = const.n_window/(c1 - c0)
    let f2 = const.n_window/(c2 - c1)
    let f3 = const.n_window/(c3 - c2)

    * A first-order loop approaches lock geometrically, so the limit of the
    * three means (Aitken) estimates the control voltage at lock. Where the
    * steps change sign, the last mean is the best guess.
    let ratio = 0.9
    if abs(v2 - v1) > 1e-6
      let ratio = (v3 - v2)/(v2 - v1)
    end
    let trusted = 0
    let reach = trust
    if ratio > 0
      if ratio < trust
        let trusted = 1
        let reach = ratio
      end
    end
    let vest = v3
    if ratio > 0
      let vest = v3 + (v3 - v2)*reach/(1 - reach)
    end
    if ratio > 0.95
      let ratio = 0.95
    end
    if ratio < 0.2
      let ratio = 0.2
    end
    let fest = f3
    let fratio = 0
    if abs(f2 - f1) > 0
      let fratio = (f3 - f2)/(f2 - f1)
    end
    let freach = trust
    if fratio < trust
      let freach = fratio
    end
    if fratio > 0
      let fest = f3 + (f3 - f2)*freach/(1 - freach)
    end

    * The next stage holds its windows at the slower of the last and the
    * estimated frequency, with a tenth spare. After a capped estimate the
    * loop may go on to twice the capped correction, so that bounds it.
    let f_slow = f3
    if fest < f_slow
      let f_slow = fest
    end
    if trusted < 1
      let f_far = f3 + 2*(fest - f3)
      if f_far < f_slow
        let f_slow = f_far
      end
      if f_slow < f3/2
        let f_slow = f3/2
      end
    end
    let shift = vest - v_last
    let const.t_period = 1/f_slow

    * Where to go next. The estimate misses lock by 0.1 to 0.16 of its own
    * correction on this loop (measured at typ and fast from a generic
    * start), and a third is allowed. A capped estimate may miss by all of
    * it. A further stage pays where the miss is still ten times the
    * accuracy: it costs about two time constants and cuts the miss some
    * thirty times.
    if const.is_final > 0
      let const.is_done = 1
      let shift = 0
    else
      let const.e_miss = abs(fest - f3)/f3/3
      if trusted < 1
        let const.e_miss = abs(fest - f3)/f3
      end
      let const.t_tau = (c3 - c2)/ln(1/ratio)
      let const.v_estimate = vest
      let const.f_estimate = fest
      let const.n_stage = const.n_stage + 1
      print const.n_stage const.n_window const.v_estimate const.f_estimate const.e_miss const.t_tau trusted

      * windows long enough that the steps shrink by trust or more
      let const.n_window = ceil(const.n_window*ln(trust)/ln(ratio))
      if const.n_window > window_most
        let const.n_window = window_most
      end
      if const.n_window < 1
        let const.n_window = 1
      end
      let const.t_length = (3*const.n_window + spare_periods)*margin*const.t_period
      let const.is_final = 1
      if const.n_stage < stages
        if const.e_miss > 10*accuracy
          let const.is_final = 0
        end
        if trusted < 1
          if const.e_miss > accuracy
            let const.is_final = 0
          end
        end
      end
      if const.is_final > 0
        let const.t_settle = 0
        if const.e_miss > accuracy
          let const.t_settle = const.t_tau*ln(const.e_miss/accuracy)
        end
        * tau ln(miss/accuracy) to settle, then three windows of whole
        * periods, and the spare periods for the first after the start
        let const.t_length = const.t_settle + (3*periods + spare_periods)*const.t_period
      end
    end

    * Restart from the state just after the second-last rising drive edge,
    * with the integrator and the hold moved onto the estimate. v_last is the
    * held level over the period that starts there.
    let tcopy = c_last + 2n
    meas tran vint_copy find v(xh.xdut.vint) at=$&tcopy
    meas tran ha_copy find v(xh.xdut.xzoh.ha) at=$&tcopy
    meas tran hb_copy find v(xh.xdut.xzoh.hb) at=$&tcopy
    meas tran sum_copy find v(xh.xdut.sum) at=$&tcopy
    meas tran vcm_copy find v(xh.xdut.vcm) at=$&tcopy
    meas tran miller_copy find v(xh.xdut.xint.xa.n1) at=$&tcopy
    meas tran cz_copy find v(xh.xdut.xint.xa.cz) at=$&tcopy
    meas tran rp_copy find v(xh.xdut.xbridge.rp1) at=$&tcopy
    meas tran xp_copy find v(xh.xdut.xbridge.xp) at=$&tcopy
    meas tran rn_copy find v(xh.xdut.xbridge.rn1) at=$&tcopy
    meas tran xn_copy find v(xh.xdut.xbridge.xn) at=$&tcopy
    meas tran n1_copy find v(xh.xdut.xvco.n1) at=$&tcopy
    meas tran n2_copy find v(xh.xdut.xvco.n2) at=$&tcopy
    meas tran n3_copy find v(xh.xdut.xvco.n3) at=$&tcopy
    let vint_start = vint_copy + shift
    let ha_start = ha_copy + shift
    let hb_start = hb_copy + shift
    alterparam vint0 = $&vint_start
    alterparam ha0 = $&ha_start
    alterparam hb0 = $&hb_start
    alterparam sum0 = $&sum_copy
    alterparam vcm0 = $&vcm_copy
    alterparam miller0 = $&miller_copy
    alterparam cz0 = $&cz_copy
    alterparam rp0 = $&rp_copy
    alterparam xp0 = $&xp_copy
    alterparam rn0 = $&rn_copy
    alterparam xn0 = $&xn_copy
    alterparam n10 = $&n1_copy
    alterparam n20 = $&n2_copy
    alterparam n30 = $&n3_copy
  end

  * what the post script needs, and the end state for a later run
  if const.n_run < 1
    set info = loop_run1.info
  else
    set info = loop_run2.info
  end
  echo "supply $&const.v_supply" > $info
  echo "windows_from $&const.t_settle" >> $info
  echo "start_estimate $&const.v_estimate" >> $info
  echo "start_estimate_hz $&const.f_estimate" >> $info
  echo "stages $&const.n_stage" >> $info
  echo "period $&const.t_period" >> $info
  echo "tau $&const.t_tau" >> $info
  echo "simulated $&const.t_total" >> $info
  echo "end_vctrl $&v_last" >> $info
  echo "end_vint $&vint_copy" >> $info
  echo "end_ha $&ha_copy" >> $info
  echo "end_hb $&hb_copy" >> $info
  echo "end_sum $&sum_copy" >> $info
  echo "end_vcm $&vcm_copy" >> $info
  echo "end_miller $&miller_copy" >> $info
  echo "end_cz $&cz_copy" >> $info
  echo "end_rp $&rp_copy" >> $info
  echo "end_xp $&xp_copy" >> $info
  echo "end_rn $&rn_copy" >> $info
  echo "end_xn $&xn_copy" >> $info
  echo "end_n1 $&n1_copy" >> $info
  echo "end_n2 $&n2_copy" >> $info
  echo "end_n3 $&n3_copy" >> $info
  let const.n_run = const.n_run + 1
end
.endc
