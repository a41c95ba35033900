Humvert model: power-up noise of one cell at its metastable point, an estimate from .noise
.include $SIGNOFF_HEADER
.include cell_sizes.inc

* HALF CELL
* One half of the cell with its input tied to its output sits at its own switching point, which is
* the metastable point of the symmetric cell. It carries the other half's gates as load, and its
* access device is off with the bit line at VDD. The sizes are those of puf_bitcell in the sign-off
* netlist, and every device is set to its nominal values before the analyses.
vsupply vdd 0 {vdd} ac 1
xpull_up q q vdd vdd sg13_lv_pmos w={w_pl} l={l_pl}
xpull_down q q 0 0 sg13_lv_nmos w={w_nl} l={l_nl}
xaccess vdd 0 q 0 sg13_lv_nmos w={w_al} l={l_al}
xopposite_up opposite q vdd vdd sg13_lv_pmos w={w_pr} l={l_pr}
xopposite_down opposite q 0 0 sg13_lv_nmos w={w_nr} l={l_nr}

.control
set num_threads=1
set numdgt=10
let nudge_delvto = 1e-3
let pass = 0
let node_noise = 0
let switch_point = 0
while pass < 2
  if pass = 1
    option temp=25
    set label = "t25"
  else
    set label = "corner"
  end

  * NOMINAL DEVICES
  alter @n.xpull_up.nsg13_lv_pmos[delvto] = 0
  alter @n.xpull_up.nsg13_lv_pmos[factuo] = 1
  alter @n.xpull_up.nsg13_lv_pmos[w] = $&w_pl
  alter @n.xpull_up.nsg13_lv_pmos[l] = $&l_pl
  alter @n.xpull_down.nsg13_lv_nmos[delvto] = 0
  alter @n.xpull_down.nsg13_lv_nmos[factuo] = 1
  alter @n.xpull_down.nsg13_lv_nmos[w] = $&w_nl
  alter @n.xpull_down.nsg13_lv_nmos[l] = $&l_nl
  alter @n.xaccess.nsg13_lv_nmos[delvto] = 0
  alter @n.xaccess.nsg13_lv_nmos[factuo] = 1
  alter @n.xaccess.nsg13_lv_nmos[w] = $&w_al
  alter @n.xaccess.nsg13_lv_nmos[l] = $&l_al
  alter @n.xopposite_up.nsg13_lv_pmos[delvto] = 0
  alter @n.xopposite_up.nsg13_lv_pmos[factuo] = 1
  alter @n.xopposite_up.nsg13_lv_pmos[w] = $&w_pr
  alter @n.xopposite_up.nsg13_lv_pmos[l] = $&l_pr
  alter @n.xopposite_down.nsg13_lv_nmos[delvto] = 0
  alter @n.xopposite_down.nsg13_lv_nmos[factuo] = 1
  alter @n.xopposite_down.nsg13_lv_nmos[w] = $&w_nr
  alter @n.xopposite_down.nsg13_lv_nmos[l] = $&l_nr

  * NODE NOISE
  op
  let switch_point = v(q)
  echo "result switch_point $label $&switch_point"
  noise v(q) vsupply dec 20 1e3 1e12
  let node_noise = onoise_total
  echo "result node_noise $label $&node_noise"
  destroy all

  * PULL-UP THRESHOLD TO SWITCHING POINT
  * The offsets of the model are in volts of pull-up threshold, so the node noise is referred to
  * it through the shift of the switching point that a pull-up nudge gives.
  alter @n.xpull_up.nsg13_lv_pmos[delvto] = $&nudge_delvto
  op
  let trip_gain = abs(v(q) - switch_point) / nudge_delvto
  echo "result trip_gain $label $&trip_gain"

  * Both halves add their own noise to the difference.
  let noise_sigma = sqrt(2) * node_noise / trip_gain
  echo "result noise_sigma $label $&noise_sigma"
  destroy all
  let pass = pass + 1
end
rusage all
.endc
.end
