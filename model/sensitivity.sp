Humvert model: offset sensitivities of one bare cell on the core's ramp
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cell_sizes.inc

* SUPPLIES
* The same 20 ns ramp behind 20 ohm as the core's ramp deck, bit lines precharged to VDD through
* 200 ohm and the word line held low.
vsupply vdd 0 {vdd}
vramp vdda_source 0 pwl(0 0 10n 0 30n {vdd})
rramp vdda_source vdda 20
rvssa vssa 0 5
rbl vdd bl 200
rblb vdd blb 200
rwl wl 0 200
xcell bl blb wl vdda vssa 0 puf_bitcell

* PMOS PROBE
* A lone pull-up at a fixed bias shows which sign of delvto weakens a PMOS.
vprobe_gate probe_gate 0 {vdd/4}
vprobe_drain probe_drain 0 {vdd/2}
xprobe probe_drain probe_gate vdd vdd sg13_lv_pmos w={w_pl} l={l_pl}

.option method=trap chgtol=1e-18 trtol=1

.control
set num_threads=1
set numdgt=10
set devices = ( xpl xpr xnl xnr xal xar )
set kinds = ( pmos pmos nmos nmos nmos nmos )
let widths = vector(6)
let lengths = vector(6)
let widths[0] = w_pl
let widths[1] = w_pr
let widths[2] = w_nl
let widths[3] = w_nr
let widths[4] = w_al
let widths[5] = w_ar
let lengths[0] = l_pl
let lengths[1] = l_pr
let lengths[2] = l_nl
let lengths[3] = l_nr
let lengths[4] = l_al
let lengths[5] = l_ar

* NUDGES
* Far inside the linear range: 1 and 2 mV on the left pull-up gave splits in the ratio 1.99 at tt.
let nudges = vector(4)
let nudges[0] = 0.5e-3
let nudges[1] = 0.5e-3
let nudges[2] = 1e-9
let nudges[3] = 1e-9
let nudge_delvto = nudges[0]

* WEAKENING SIGN
* Vectors made before the first analysis live in the const plot and outlast every later one.
let probe_nominal = 0
let probe_nudged = 0
let weaken_sign = 0
alter @n.xprobe.nsg13_lv_pmos[delvto] = 0
alter @n.xprobe.nsg13_lv_pmos[factuo] = 1
alter @n.xprobe.nsg13_lv_pmos[w] = $&w_pl
alter @n.xprobe.nsg13_lv_pmos[l] = $&l_pl
op
let probe_nominal = abs(i(vprobe_drain))
alter @n.xprobe.nsg13_lv_pmos[delvto] = 10e-3
op
let probe_nudged = abs(i(vprobe_drain))
if probe_nudged lt probe_nominal
  let weaken_sign = 1
else
  let weaken_sign = -1
end
echo "result weaken_sign corner $&weaken_sign"
destroy all

* TEMPERATURES
* First the corner's own, then 25 C with the corner's process and supply. The draws of the cell do
* not matter, because every run sets all six devices to their nominal values first.
let pass = 0
while pass < 2
  if pass = 1
    option temp=25
    set label = "t25"
  else
    set label = "corner"
  end

  * MEASURING TIME
  * The split is read where a nudge of the left pull-up has grown it to 5 mV, past the start-up
  * transients and well before the cell leaves its linear range. Run 0 below is the cell without
  * mismatch, runs 1 to 24 nudge delvto, factuo, w and l of one position each, and run 1 found the
  * measuring time.
  let splits = vector(25)
  let measure_time = 0
  let sweep = 0
  while sweep < 2
    if sweep = 0
      let run = 1
      let last_run = 1
    else
      let run = 0
      let last_run = 24
    end
    while run <= last_run
      let k = 1
      while k <= 6
        set device = $devices[$&k]
        set kind = $kinds[$&k]
        let index = k - 1
        let width = widths[index]
        let length = lengths[index]
        alter @n.xcell.{$device}.nsg13_lv_{$kind}[delvto] = 0
        alter @n.xcell.{$device}.nsg13_lv_{$kind}[factuo] = 1
        alter @n.xcell.{$device}.nsg13_lv_{$kind}[w] = $&width
        alter @n.xcell.{$device}.nsg13_lv_{$kind}[l] = $&length
        let k = k + 1
      end
      if run > 0
        let position = (run - 1) % 6 + 1
        let group = floor((run - 1) / 6)
        let index = position - 1
        set device = $devices[$&position]
        set kind = $kinds[$&position]
        if group = 0
          let value = nudges[0]
          alter @n.xcell.{$device}.nsg13_lv_{$kind}[delvto] = $&value
        end
        if group = 1
          let value = 1 + nudges[1]
          alter @n.xcell.{$device}.nsg13_lv_{$kind}[factuo] = $&value
        end
        if group = 2
          let value = widths[index] + nudges[2]
          alter @n.xcell.{$device}.nsg13_lv_{$kind}[w] = $&value
        end
        if group = 3
          let value = lengths[index] + nudges[3]
          alter @n.xcell.{$device}.nsg13_lv_{$kind}[l] = $&value
        end
      end
      tran 0.02n 60n
      let split = v(xcell.q) - v(xcell.qb)
      let split_abs = abs(split)
      if sweep = 0
        meas tran crossing when split_abs=5m rise=1
        let measure_time = crossing
        echo "result measure_time $label $&measure_time"
      else
        meas tran split_at find split at=$&measure_time
        let splits[run] = split_at
      end
      destroy all
      let run = run + 1
    end
    let sweep = sweep + 1
  end

  * Offsets are in volts of left pull-up threshold, positive toward q = 1.
  let scale = abs((splits[1] - splits[0]) / nudge_delvto)
  let systematic = splits[0] / scale
  echo "result systematic $label $&systematic"
  let k = 1
  while k <= 24
    let group = floor((k - 1) / 6)
    let nudge = nudges[group]
    let sensitivity = (splits[k] - splits[0]) / nudge / scale
    let index = k - 1
    echo "result sensitivity$&index $label $&sensitivity"
    let k = k + 1
  end
  let pass = pass + 1
end
rusage all
.endc
.end
