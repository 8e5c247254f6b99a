LNA largest input power at M1's terminals
.include $ROOT/netlist/lna_core.spice
.include $ROOT/netlist/lna.spice
.include $ROOT/benches/board.spice

* run settings: time step, length of each level and tolerance
.param max_input_step=10p
.param max_input_level_ns=500
.param max_input_reltol=1e-3
.csparam step={max_input_step}
.csparam level_ns={max_input_level_ns}
.csparam level_reltol={max_input_reltol}
.csparam supply_v={vdd}

* The supply is up from the start. EN and IBIAS are set for each level.
vsupply supply 0 {vdd}
xwires supply vdd vddo vss vsso wires
vbias bias_supply 0 {vdd}
ibias bias_supply ibias dc 200u
ven en_drive 0 dc {vdd}
ren en_drive en 1k
vlowgain lowgain_drive 0 0
rlowgain lowgain_drive lowgain 1k

* The amplifier's two halves at the top level, as in the modes bench
xring rfin rfout in degen tank vdd vss vsso landing lna_pads_coils
xcore vdd vddo landing ibias in degen tank rfout en lowgain lna_core

* tone behind the 50 ohm source, its amplitude set for each level
vtone source 0 dc 0 sin(0 0 2.44g 0 0 0)
rsource source rfin 50
rload rfout 0 50

.control
set num_threads=1

* Relax reltol from the sign-off's 1e-4 to ngspice's default. With 150 ns
* levels at tt, 1e-4 took twice as long and moved the limits by at most 0.2 dB.
option reltol=$&level_reltol

* M1: drain CASCODE, gate GATE, source DEGEN. M2: drain TANK, gate VDD, source
* CASCODE. Both sit on the core's VSS, which is LANDING at the top level.
save v(xcore.xinput.gate) v(xcore.xinput.cascode) v(degen) v(tank) v(vdd) v(landing)

* coarse levels in dBm, then two halvings of the bracket around the limit
let coarse = vector(6)
let coarse[0] = -20
let coarse[1] = -10
let coarse[2] = -5
let coarse[3] = 0
let coarse[4] = 5
let coarse[5] = 10
let coarse_count = 6
let halvings = 2
let limit_v = 1.6

* settled window, the last 50 ns, and an earlier window 100 ns before it
let stop = level_ns * 1n
let settled_from = stop - 50n
let early_from = stop - 150n
let early_to = stop - 100n

* state of each sweep, kept in the const plot across the runs
let level = 0
let peak = 0
let drift = 0
let below_dbm = 0
let below_v = 0
let below_drift = 0
let above_dbm = 0
let above_v = 0
let above_drift = 0
let have_below = 0
let have_above = 0
let index = 0
let state = 0
let max_input_dbm_on = 0
let max_input_dbm_off = 0
let found_on = 0
let found_off = 0
let drift_mv_on = 0
let drift_mv_off = 0
let m1_gs = 0
let m1_gd = 0
let m1_ds = 0
let m1_gb = 0
let m1_db = 0
let m1_sb = 0
let m2_gs = 0
let m2_gd = 0
let m2_ds = 0
let m2_gb = 0
let m2_db = 0
let m2_sb = 0

echo "en,p_dbm,m1_vgs_v,m1_vgd_v,m1_vds_v,m1_vgb_v,m1_vdb_v,m1_vsb_v,m2_vgs_v,m2_vgd_v,m2_vds_v,m2_vgb_v,m2_vdb_v,m2_vsb_v,m1_gate_drift_mv" > max_input.csv

* EN high with IBIAS on, then EN low with IBIAS off
let enable = 1
repeat 2
  if enable > 0.5
    alter ven dc = $&supply_v
    alter ibias dc = 200u
    echo "max_input: EN high, IBIAS on"
  else
    alter ven dc = 0
    alter ibias dc = 0
    echo "max_input: EN low, IBIAS off"
  end
  let have_below = 0
  let have_above = 0
  let index = 0
  let state = 0

  * state 0 climbs the coarse levels, 1 steps down below the first, 2 halves the bracket
  let runs = 0
  while runs < 12
    if state = 0
      let level = coarse[index]
    end
    if state = 1
      let level = above_dbm - 10
    end
    if state = 2
      let level = 0.5 * (below_dbm + above_dbm)
    end

    * Run the level. The open-circuit peak of a 50 ohm source is sqrt(8 R P).
    let amplitude = sqrt(8 * 50 * 1e-3 * 10 ^ (level / 10))
    alter @vtone[sin] = [ 0 $&amplitude 2.44g 0 0 0 ]
    tran $&step $&stop 0 $&step

    * peaks of every terminal pair of M1 and M2 in the settled window
    let gate = v(xcore.xinput.gate)
    let cascode = v(xcore.xinput.cascode)
    let settled = time ge settled_from
    let early = (time ge early_from) * (time le early_to)
    let m1_gs = vecmax(abs(gate - v(degen)) * settled)
    let m1_gd = vecmax(abs(gate - cascode) * settled)
    let m1_ds = vecmax(abs(cascode - v(degen)) * settled)
    let m1_gb = vecmax(abs(gate - v(landing)) * settled)
    let m1_db = vecmax(abs(cascode - v(landing)) * settled)
    let m1_sb = vecmax(abs(v(degen) - v(landing)) * settled)
    let m2_gs = vecmax(abs(v(vdd) - cascode) * settled)
    let m2_gd = vecmax(abs(v(vdd) - v(tank)) * settled)
    let m2_ds = vecmax(abs(v(tank) - cascode) * settled)
    let m2_gb = vecmax(abs(v(vdd) - v(landing)) * settled)
    let m2_db = vecmax(abs(v(tank) - v(landing)) * settled)
    let m2_sb = vecmax(abs(cascode - v(landing)) * settled)
    let early_gs = vecmax(abs(gate - v(degen)) * early)
    let early_gd = vecmax(abs(gate - cascode) * early)
    let peak = max(m1_gs, m1_gd)
    let drift = 1000 * (peak - max(early_gs, early_gd))
    destroy $curplot
    setplot const

    echo "max_input: EN $&enable, $&level dBm: M1 |V_GS| $&m1_gs V, |V_GD| $&m1_gd V, |V_DS| $&m1_ds V, M2 |V_DS| $&m2_ds V, |V_DB| $&m2_db V, M1 peak moved $&drift mV over the last 150 ns"
    echo "$&enable,$&level,$&m1_gs,$&m1_gd,$&m1_ds,$&m1_gb,$&m1_db,$&m1_sb,$&m2_gs,$&m2_gd,$&m2_ds,$&m2_gb,$&m2_db,$&m2_sb,$&drift" >> max_input.csv

    * keep the highest level below the limit and the lowest above it
    if peak le limit_v
      if have_below = 0 or level > below_dbm
        let below_dbm = level
        let below_v = peak
        let below_drift = drift
      end
      let have_below = 1
    else
      if have_above = 0 or level < above_dbm
        let above_dbm = level
        let above_v = peak
        let above_drift = drift
      end
      let have_above = 1
    end

    * choose the next state
    let runs = runs + 1
    if state = 0
      let index = index + 1
      if have_above
        if have_below
          let state = 2
          let index = 0
        else
          let state = 1
        end
      else
        if index ge coarse_count
          break
        end
      end
    else
      if state = 1
        if have_below
          let state = 2
          let index = 0
        end
      else
        let index = index + 1
        if index ge halvings
          break
        end
      end
    end
  end

  * interpolate the limit in dB of volts between the bracketing levels
  if have_below and have_above
    let fraction = (db(limit_v) - db(below_v)) / (db(above_v) - db(below_v))
    let limit_dbm = below_dbm + fraction * (above_dbm - below_dbm)
    let limit_drift = max(abs(below_drift), abs(above_drift))
    if enable > 0.5
      let max_input_dbm_on = limit_dbm
      let drift_mv_on = limit_drift
      let found_on = 1
    else
      let max_input_dbm_off = limit_dbm
      let drift_mv_off = limit_drift
      let found_off = 1
    end
    echo "max_input: EN $&enable, limit between $&below_dbm and $&above_dbm dBm"
  else
    echo "max_input: EN $&enable, no level brackets the limit of $&limit_v V"
  end
  let enable = enable - 1
end

* figures, each printed only when its sweep brackets the limit
if found_on
  echo "max_input_dbm_on = $&max_input_dbm_on"
  echo "limit_drift_mv_on = $&drift_mv_on"
end
if found_off
  echo "max_input_dbm_off = $&max_input_dbm_off"
  echo "limit_drift_mv_off = $&drift_mv_off"
end
.endc
.end
