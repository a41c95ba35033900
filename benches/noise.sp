Humvert power-up noise at the metastable point, an estimate from .noise
.include ../circuits/puf_bitcell.sp

* The half cell repeats puf_bitcell's sizes, which must follow it.
* One half of the cell with its input tied to its output sits at its own switching point, which is
* the metastable point of the symmetric cell. It carries the other half's gates as load and its
* access device is off with the bit line at VDD. ngspice has no periodic noise analysis, so the
* figure is an estimate from .noise and says so.
vsupply vdd 0 {vdd} ac 1
xhalf q vdd 0 half_cell

.subckt half_cell NODE VDDA VSS
xpull_up NODE NODE VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xpull_down NODE NODE VSS VSS sg13_lv_nmos w=1.50u l=0.13u
xaccess VDDA VSS NODE VSS sg13_lv_nmos w=0.30u l=0.13u
xopposite_up opposite NODE VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xopposite_down opposite NODE VSS VSS sg13_lv_nmos w=1.50u l=0.13u
.ends

.control
set num_threads=1
op
let switch_point = v(q)
echo "switch_point = $&switch_point"
noise v(q) vsupply dec 20 1e3 1e12
let node_noise = onoise_total

* OFFSET SPREAD
* From the kit's mismatch coefficients for lv devices (3.9 mV um for NMOS, 2.2 mV um for PMOS)
* at the cell's sizes, with the pull-up and pull-down weighted equally and both halves counted.
let sigma_down = 3.9e-3 / sqrt(1.50 * 0.13)
let sigma_up = 2.2e-3 / sqrt(0.15 * 0.13)
let sigma_offset = sqrt(2) * sqrt(sigma_down^2 + sigma_up^2) / 2

* UNSTABLE FRACTION
* A cell counts as unstable when its offset lies within one sigma of the differential noise of the
* two storage nodes, so that noise flips it on more than one power-up in six.
* ngspice has no erf, so Winitzki's closed form stands in (within 1e-4 of it).
let differential_noise = sqrt(2) * node_noise
let x = differential_noise / (sqrt(2) * sigma_offset)
let erf_x = sqrt(1 - exp(-x^2 * (4 / pi + 0.147 * x^2) / (1 + 0.147 * x^2)))
let unstable_pct = 100 * erf_x
let noise_mv = differential_noise * 1000
let offset_mv = sigma_offset * 1000
echo "unstable_pct = $&unstable_pct"
echo "noise_mv = $&noise_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
