LNA largest input power with every device inside its voltage limits
.include $ROOT/netlist/lna_core.spice
.include $ROOT/netlist/lna.spice
.include $ROOT/benches/board.spice

* run settings
* max_input_enable is 1 for EN high with IBIAS on and 0 for EN low with IBIAS
* off, so that the two modes can run side by side (--at max_input_enable=1,0).
* A bracket given in max_input_low_dbm and max_input_high_dbm replaces the
* search, to rerun its two levels with other settings.
.param max_input_enable=1
.param max_input_step=10p
.param max_input_level_ns=250
.param max_input_reltol=1e-3
.param max_input_low_dbm=99
.param max_input_high_dbm=99
.csparam enable={max_input_enable}
.csparam step={max_input_step}
.csparam level_ns={max_input_level_ns}
.csparam level_reltol={max_input_reltol}
.csparam given_low={max_input_low_dbm}
.csparam given_high={max_input_high_dbm}

* supply, bias and controls, held for the whole run
vsupply supply 0 {vdd}
xwires supply vdd vddo vss vsso wires
vbias bias_supply 0 {vdd}
ibias bias_supply ibias dc {200u * max_input_enable}
ven en_drive 0 dc {vdd * max_input_enable}
ren en_drive en 1k
vlowgain lowgain_drive 0 0
rlowgain lowgain_drive lowgain 1k

* the amplifier's two halves at the top level, as in the modes bench
xring rfin rfout in degen tank vdd vss vsso landing lna_pads_coils
xcore vdd vddo landing ibias in degen tank rfout en lowgain lna_core

* tone behind the 50 ohm source, its amplitude set for each level
vtone source 0 dc 0 sin(0 0 2.44g 0 0 0)
rsource source rfin 50
rload rfout 0 50

.control
set num_threads=1

* watched devices
* One line a device: name, kind, then drain, gate, source and bulk for a MOS,
* or top and bottom plate for a MIM with two fillers (none). Nodes are named as in
* the schematic. signoff renames xcore.xblock.net to the extracted core's
* xcore.xblock_net. The core's VSS is LANDING at the top level. Finger
* copies, the pair of M1 halves for example, share one line. M1's end
* dummies have every terminal on VSS and are left out.
set watched = ( )
set watched = ( $watched m1 nmos xcore.xinput.cascode xcore.xinput.gate degen landing )
set watched = ( $watched m2 nmos tank vdd xcore.xinput.cascode landing )
set watched = ( $watched c_in mim in xcore.xinput.gate none none )
set watched = ( $watched c_ex mim xcore.xinput.gate degen none none )
set watched = ( $watched m_cascode nmos ibias vdd xcore.xbias.refdrain landing )
set watched = ( $watched m_b nmos xcore.xbias.refdrain ibias landing landing )
set watched = ( $watched m_off_vb nmos xcore.vb xcore.enb landing landing )
set watched = ( $watched m_off_vb6 nmos xcore.vb6 xcore.enb landing landing )
set watched = ( $watched c_b mim xcore.vb landing none none )
set watched = ( $watched c_b6 mim xcore.vb6 landing none none )
set watched = ( $watched c_t mim vdd tank none none )
set watched = ( $watched m_lowgain pmos xcore.xtank.lowgain_drain xcore.lgb vdd vdd )
set watched = ( $watched m5 nmos vddo xcore.xbuffer.gate xcore.xbuffer.source landing )
set watched = ( $watched m6 nmos xcore.xbuffer.source xcore.vb6 landing landing )
set watched = ( $watched c_vb6_bypass mim xcore.vb6 landing none none )
set watched = ( $watched c_out mim xcore.xbuffer.source rfout none none )
set watched = ( $watched m_en_n nmos xcore.enb en landing landing )
set watched = ( $watched m_en_p pmos xcore.enb en vdd vdd )
set watched = ( $watched m_lowgain_n nmos xcore.lgb lowgain landing landing )
set watched = ( $watched m_lowgain_p pmos xcore.lgb lowgain vdd vdd )
set watched = ( $watched c_decoupling mim xcore.damp landing none none )

* limits in volts
* Gate oxide: 1.6 V, the SOA bounds VGS_MAX, VGD_MAX and VGB_MAX of the kit's
* low-voltage MOS model cards, below the 1.65 V at 125 C of the SG13G2 Process
* Specification, sections 2.1 and 2.2.
* Drain-source: 1.5 V, the maximum drain-source voltage in the header of the
* kit's MOS model parameters (Low Voltage (lv) MOS Transistors). The process
* specification gives only BVDSS, a breakdown at 10 nA/um.
* Junction reverse bias: the same 1.5 V. The process specification gives only
* the junction breakdown (12 V at 1 mA/cm2), and a drain junction under the
* gate edge breaks down with the drain-source voltage.
* Junction forward bias: 0.4 V, below turn-on. The kit gives no figure, and
* its low-voltage MOS model passes 1 mA/cm2, the density of the breakdown
* figure, at 0.40 V (PMOS) and 0.46 V (NMOS) at 27 C.
* MIM across its plates: 15 V, the least breakdown BVMIM of the process
* specification, section 2.12, which gives no operating rating.
let oxide_limit = 1.6
let channel_limit = 1.5
let reverse_limit = 1.5
let forward_limit = 0.4
let mim_limit = 15

* kinds, by the sense of a junction's reverse bias
let kind_nmos = 1
let kind_pmos = -1
let kind_mim = 0

* count the pairs
* A MOS has eight watched pairs: gate-source, gate-drain and gate-bulk against
* the oxide, drain-source, and drain-bulk and source-bulk each in reverse and
* forward. A MIM has one, across its plates.
let pair_count = 0
let field = 0
let kind_code = 0
foreach word $watched
  let field = field + 1
  if field = 1
    set device = $word
  end
  if field = 2
    let kind_code = 99
    let kind_code = kind_$word
    if kind_code = 99
      echo "Error: max_input: $device is of unknown kind $word"
      quit 1
    end
    let pair_count = pair_count + 1 + 7 * abs(kind_code)
  end
  if field = 6
    let field = 0
  end
end
if field > 0
  echo "Error: max_input: the watched devices hold a line without six fields"
  quit 1
end

* stress windows: the last 50 ns, and one 100 ns earlier for the drift
let stop = level_ns * 1n
let settled_from = stop - 50n
let early_from = stop - 150n
let early_to = stop - 100n

* search settings in dBm and dB
let first_dbm = -20
let coarse_db = 10
let lowest_dbm = -60
let highest_dbm = 10
let bracket_db = 1
let aim_db = 0.4
let most_levels = 10
let most_drift_mv = 5

* pair state, kept in the const plot across the levels
let limits = vector(pair_count) * 0
let peaks = vector(pair_count) * 0
let drifts = vector(pair_count) * 0
let below_peaks = vector(pair_count) * 0
let below_drifts = vector(pair_count) * 0
let above_peaks = vector(pair_count) * 0
let above_drifts = vector(pair_count) * 0

* search state
let level = first_dbm
let levels_run = 0
let have_below = 0
let have_above = 0
let below_dbm = 0
let above_dbm = 0
let below_ratio = 0
let above_ratio = 0
let aim_side = 1
let ratio = 0
let k = 0
let present = 0
let peak = 0
let found = 0
let max_input_dbm = 0
let deciding = -1
let deciding_drift = 0
let largest_drift = 0
let crossing = 0
let fraction = 0
let bracket_width = 0
let drift = 0
let limit = 0
if given_low < 90
  let level = given_low
end

if enable > 0.5
  set mode = high
  echo "max_input: EN high, IBIAS on"
else
  set mode = low
  echo "max_input: EN low, IBIAS off"
end
echo "en,p_dbm,device,pair,peak_v,limit_v,drift_mv" > max_input.csv

while levels_run < most_levels
  * Start each level from a fresh circuit. Without reset the operating point
  * starts from the last level's end, and at tt it once converged with M1's
  * gate near 14 V. reset also drops the saves and the options.
  reset

  * Relax reltol from the sign-off's 1e-4 to ngspice's default. With 150 ns
  * levels at tt, 1e-4 took twice as long and moved the limits by at most 0.2 dB.
  option reltol=$&level_reltol

  * save the watched nodes
  let field = 0
  foreach word $watched
    let field = field + 1
    if field = 2
      let kind_code = kind_$word
    end
    if field = 3 or field = 4 or (field > 4 and kind_code <> 0)
      save v($word)
    end
    if field = 6
      let field = 0
    end
  end

  * Run the level. The open-circuit peak of a 50 ohm source is sqrt(8 R P).
  let amplitude = sqrt(8 * 50 * 1e-3 * 10 ^ (level / 10))
  alter @vtone[sin] = [ 0 $&amplitude 2.44g 0 0 0 ]
  tran $&step $&stop 0 $&step
  let settled = time ge settled_from
  let early = (time ge early_from) * (time le early_to)

  * peak of every watched pair in both windows
  * Samples outside a window count as 0 V, so a junction held the other way
  * reads 0 V and never sets the ratio.
  let k = 0
  let field = 0
  let ratio = 0
  foreach word $watched
    let field = field + 1
    if field = 1
      set device = $word
    end
    if field = 2
      let kind_code = kind_$word
    end
    if field = 3 or field = 4 or (field > 4 and kind_code <> 0)
      let present = 0
      let present = length(v($word))
      if present = 0
        echo "Error: max_input: $device watches node $word, which the circuit does not hold"
        quit 1
      end
    end
    if field = 3
      let first = v($word)
    end
    if field = 4
      let second = v($word)
    end
    if field = 5 and kind_code <> 0
      let third = v($word)
    end
    if field = 6 and kind_code = 0
      let stress = abs(first - second)
      let peaks[k] = vecmax(stress * settled)
      let drifts[k] = 1000 * (peaks[k] - vecmax(stress * early))
      let limits[k] = mim_limit
      let peak = peaks[k]
      let drift = drifts[k]
      echo "$&enable,$&level,$device,plates,$&peak,$&mim_limit,$&drift" >> max_input.csv
      if peak / mim_limit > ratio
        let ratio = peak / mim_limit
        set worst = "$device plates"
      end
      let k = k + 1
    end
    if field = 6 and kind_code <> 0
      * drain, gate, source and bulk, with the junctions' reverse sense
      let bulk = v($word)
      let pair_index = 0
      foreach pair gs gd gb ds db_reverse db_forward sb_reverse sb_forward
        let pair_index = pair_index + 1
        if pair_index = 1
          let stress = abs(second - third)
          let limits[k] = oxide_limit
        end
        if pair_index = 2
          let stress = abs(second - first)
          let limits[k] = oxide_limit
        end
        if pair_index = 3
          let stress = abs(second - bulk)
          let limits[k] = oxide_limit
        end
        if pair_index = 4
          let stress = abs(first - third)
          let limits[k] = channel_limit
        end
        if pair_index = 5
          let stress = kind_code * (first - bulk)
          let limits[k] = reverse_limit
        end
        if pair_index = 6
          let stress = kind_code * (bulk - first)
          let limits[k] = forward_limit
        end
        if pair_index = 7
          let stress = kind_code * (third - bulk)
          let limits[k] = reverse_limit
        end
        if pair_index = 8
          let stress = kind_code * (bulk - third)
          let limits[k] = forward_limit
        end
        let peaks[k] = vecmax(stress * settled)
        let drifts[k] = 1000 * (peaks[k] - vecmax(stress * early))
        let peak = peaks[k]
        let drift = drifts[k]
        let limit = limits[k]
        echo "$&enable,$&level,$device,$pair,$&peak,$&limit,$&drift" >> max_input.csv
        if peak / limit > ratio
          let ratio = peak / limit
          set worst = "$device $pair"
        end
        let k = k + 1
      end
    end
    if field = 6
      let field = 0
    end
  end
  destroy $curplot
  setplot const

  * report the level
  let levels_run = levels_run + 1
  echo "max_input: EN $mode, $&level dBm: $worst at $&ratio of its limit, $&levels_run levels run"

  * keep the highest level below every limit and the lowest above one
  if ratio < 1
    if have_below = 0 or level > below_dbm
      let below_dbm = level
      let below_ratio = ratio
      let below_peaks = peaks
      let below_drifts = drifts
    end
    let have_below = 1
  else
    if have_above = 0 or level < above_dbm
      let above_dbm = level
      let above_ratio = ratio
      let above_peaks = peaks
      let above_drifts = drifts
    end
    let have_above = 1
  end

  * choose the next level
  if given_low < 90
    if levels_run = 1
      let level = given_high
    else
      break
    end
  else
    if have_below and have_above
      if above_dbm - below_dbm le bracket_db
        break
      end
      * Aim just past the interpolated crossing, on alternate sides, so that
      * both ends of the bracket close in on it.
      let fraction = (0 - db(below_ratio)) / (db(above_ratio) - db(below_ratio))
      let level = below_dbm + fraction * (above_dbm - below_dbm) + aim_side * aim_db
      let aim_side = 0 - aim_side
      let level = max(level, below_dbm + 0.1)
      let level = min(level, above_dbm - 0.1)
    else
      if have_above
        let level = level - coarse_db
        if level < lowest_dbm
          break
        end
      else
        let level = level + coarse_db
        if level > highest_dbm
          break
        end
      end
    end
  end
end

* Interpolate each pair's crossing between the bracket's levels, linearly in
* volts, and take the lowest.
if have_below and have_above
  let k = 0
  while k < pair_count
    if above_peaks[k] ge limits[k]
      let fraction = (limits[k] - below_peaks[k]) / (above_peaks[k] - below_peaks[k])
      let crossing = below_dbm + fraction * (above_dbm - below_dbm)
      if deciding < 0 or crossing < max_input_dbm
        let max_input_dbm = crossing
        let deciding = k
      end
    end
    let largest_drift = max(largest_drift, max(abs(below_drifts[k]), abs(above_drifts[k])))
    let k = k + 1
  end
  let deciding_drift = max(abs(below_drifts[deciding]), abs(above_drifts[deciding]))
  let found = 1
  let bracket_width = above_dbm - below_dbm

  * name the deciding device and pair
  let k = 0
  let field = 0
  foreach word $watched
    let field = field + 1
    if field = 1
      set device = $word
    end
    if field = 2
      let kind_code = kind_$word
      if kind_code = 0
        if k = deciding
          echo "max_input: EN $mode, set by $device across its plates"
        end
        let k = k + 1
      else
        foreach pair gs gd gb ds db_reverse db_forward sb_reverse sb_forward
          if k = deciding
            echo "max_input: EN $mode, set by $device $pair"
          end
          let k = k + 1
        end
      end
    end
    if field = 6
      let field = 0
    end
  end
  echo "max_input: EN $mode, limit between $&below_dbm and $&above_dbm dBm"
  echo "max_input: EN $mode, deciding pair moved $&deciding_drift mV between the windows at those levels, and any pair at most $&largest_drift mV"
else
  echo "max_input: EN $mode, no two levels bracket the limits after $&levels_run levels"
end

* Print no figure when the deciding pair still moved by more than 5 mV
* between the windows at either level of the bracket, because its peak was
* then still rising or falling with the bias.
if found and deciding_drift > most_drift_mv
  echo "max_input: EN $mode, the deciding pair moved $&deciding_drift mV between the windows, more than $&most_drift_mv mV, so no figure is printed"
  let found = 0
end

* figures, printed only when the levels bracket a limit
if found
  if enable > 0.5
    echo "max_input_dbm_on = $&max_input_dbm"
    echo "limit_drift_mv_on = $&deciding_drift"
    echo "bracket_db_on = $&bracket_width"
  else
    echo "max_input_dbm_off = $&max_input_dbm"
    echo "limit_drift_mv_off = $&deciding_drift"
    echo "bracket_db_off = $&bracket_width"
  end
end
.endc
.end
