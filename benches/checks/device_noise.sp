* ---------------------------------------------------------------------------
* device_noise.sp  noise of lone kit devices in .noise
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27

* input pair device, plain model; gate held by an ideal source
Xplain dplain gplain 0 0 sg13_lv_nmos w=98u l=0.13u ng=28 rfmode=0
Vgplain gplain 0 dc 0.6251 ac 1
Vdplain dplain 0 dc 0.5
* drain current as a voltage, 1 ohm transresistance
Hplain outplain 0 Vdplain 1

* same device, RF model
Xrf drf grf 0 0 sg13_lv_nmos w=98u l=0.13u ng=28 rfmode=1
Vgrf grf 0 dc 0.6251 ac 1
Vdrf drf 0 dc 0.5
Hrf outrf 0 Vdrf 1

* RF model gate resistance against fingers, bias only
Xrf14 dgeometry ggeometry 0 0 sg13_lv_nmos w=98u l=0.13u ng=14 rfmode=1
Xrf56 dgeometry ggeometry 0 0 sg13_lv_nmos w=98u l=0.13u ng=56 rfmode=1
Vggeometry ggeometry 0 dc 0.6251
Vdgeometry dgeometry 0 dc 0.5

* same total width as four RF instances in parallel
Xsplit1 dsplit gsplit 0 0 sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1
Xsplit2 dsplit gsplit 0 0 sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1
Xsplit3 dsplit gsplit 0 0 sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1
Xsplit4 dsplit gsplit 0 0 sg13_lv_nmos w=24.5u l=0.13u ng=7 rfmode=1
Vgsplit gsplit 0 dc 0.6251 ac 1
Vdsplit dsplit 0 dc 0.5
Hsplit outsplit 0 Vdsplit 1

* poly resistor, about 2.6 kohm, driven by a current
Xres res 0 0 rppd w=1u l=10u b=0
Ires 0 res dc 0 ac 1

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
* spectra at 0.1, 1.27 and 2.44 GHz (lin 2 gives one point here)

* operating point
op
set bias = $curplot
let fourkt = 4 * 1.380649e-23 * (273.15 + 27)
let id_plain = -i(vdplain)
let id_rf = -i(vdrf)
let gm_plain = @n.xplain.nsg13_lv_nmos[gm]
let gm_rf = @n.xrf.nsg13_lv_nmos[gm]
let sid_op_plain = @n.xplain.nsg13_lv_nmos[sid]
let sid_op_rf = @n.xrf.nsg13_lv_nmos[sid]
let rgate_rf = @n.xrf.nsg13_lv_nmos[rg]
let gamma_op_plain = sid_op_plain / (fourkt * gm_plain)
let gamma_op_rf = sid_op_rf / (fourkt * gm_rf)
print id_plain id_rf gm_plain gm_rf rgate_rf
print sid_op_plain sid_op_rf gamma_op_plain gamma_op_rf
let id_split = -i(vdsplit)
print @n.xrf14.nsg13_lv_nmos[rg] @n.xrf56.nsg13_lv_nmos[rg] @n.xsplit1.nsg13_lv_nmos[rg] id_split

* resistor impedance
ac lin 3 100e6 2.44e9
set impedance = $curplot
let r_real = real(v(res))
print r_real
* gate input of each device, gate source as port
let y_gate_plain = -i(vgplain)
let y_gate_rf = -i(vgrf)
let cgg_ac_plain = real(imag(y_gate_plain) / (2 * pi * frequency))
let cgg_ac_rf = real(imag(y_gate_rf) / (2 * pi * frequency))
let rin_plain = real(1 / y_gate_plain)
let rin_rf = real(1 / y_gate_rf)
let rin_split = real(1 / (-i(vgsplit)))
let gm_ac_plain = mag(i(vdplain))
let gm_ac_rf = mag(i(vdrf))
print cgg_ac_plain cgg_ac_rf rin_plain rin_rf rin_split gm_ac_plain gm_ac_rf
print {$bias}.@n.xplain.nsg13_lv_nmos[cgg] {$bias}.@n.xrf.nsg13_lv_nmos[cgg]

* drain noise, plain model
noise v(outplain) vgplain lin 3 100e6 2.44e9 1
setplot previous
let sid_plain = onoise_spectrum^2
let gamma_plain = sid_plain / ({$bias}.fourkt * {$bias}.gm_plain)
let sid_plain_channel = onoise_n.xplain.nsg13_lv_nmos_idid^2
let sid_plain_induced = onoise_n.xplain.nsg13_lv_nmos_igig^2
print sid_plain gamma_plain sid_plain_channel sid_plain_induced

* drain noise, RF model, with its parts
noise v(outrf) vgrf lin 3 100e6 2.44e9 1
setplot previous
let sid_rf = onoise_spectrum^2
let gamma_rf = sid_rf / ({$bias}.fourkt * {$bias}.gm_rf)
let sid_rf_channel = onoise_n.xrf.nsg13_lv_nmos_idid^2
let gamma_rf_channel = sid_rf_channel / ({$bias}.fourkt * {$bias}.gm_rf)
let sid_rf_gate = onoise_n.xrf.nsg13_lv_nmos_rgate^2
let ratio_rf_gate = sid_rf_gate / ({$bias}.fourkt * {$bias}.rgate_rf * {$bias}.gm_rf^2)
print sid_rf gamma_rf sid_rf_channel gamma_rf_channel
let sid_rf_substrate = onoise_n.xrf.nsg13_lv_nmos_rbulk^2 + onoise_n.xrf.nsg13_lv_nmos_rwell^2
let sid_rf_induced = onoise_n.xrf.nsg13_lv_nmos_igig^2
print sid_rf_gate ratio_rf_gate sid_rf_substrate sid_rf_induced

* drain noise, four RF instances
noise v(outsplit) vgsplit lin 3 100e6 2.44e9 1
setplot previous
let sid_split = onoise_spectrum^2
let gamma_split = sid_split / ({$bias}.fourkt * {$bias}.gm_rf)
print sid_split gamma_split

* resistor noise voltage against 4kT Re(Z)
noise v(res) ires lin 3 100e6 2.44e9 1
setplot previous
let sv_res = onoise_spectrum^2
let ratio_res = sv_res / ({$bias}.fourkt * {$impedance}.r_real)
print sv_res ratio_res

* resistor at 105 C
option temp=105
ac lin 3 100e6 2.44e9
set impedance_hot = $curplot
let r_real_hot = real(v(res))
print r_real_hot
noise v(res) ires lin 3 100e6 2.44e9 1
setplot previous
let sv_res_hot = onoise_spectrum^2
let ratio_res_hot = sv_res_hot / (4 * 1.380649e-23 * (273.15 + 105) * {$impedance_hot}.r_real_hot)
print sv_res_hot ratio_res_hot
.endc
.end
