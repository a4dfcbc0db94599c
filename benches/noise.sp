* Output noise of the reference
* ----------------------------------------------------------------------------
* noise.sp            Noise density and 0.1 to 10 Hz noise of vref
* ----------------------------------------------------------------------------

.include $ROOT/spice/refcore.spice

* ---- supplies and enable ---------------------------------------------------
* vh is the input source of the noise analysis. Only the output noise at vref
* is printed, so that choice changes no figure.
vh vddh 0 dc {vdd} ac 1
vl vddl 0 {vddl}
xdp en 0 vddh vddh sg13_hv_pmos w=4u l=0.5u
xdn en 0 0    0    sg13_hv_nmos w=2u l=0.6u

* ---- device under test -----------------------------------------------------
xen  en core_ok pg vddl vddh 0 en_h pd_h run_h en_ctrl
xdut vddh 0 en_h pd_h vref ib core_ok pg refcore
xcv  vref 0 cap_cmim w=18.26e-6 l=18.26e-6
vm   ib bd 0
xbd  bd bd 0 0 sg13_hv_nmos w=2u l=20u

* ---- conducting state ------------------------------------------------------
.nodeset v(pg)={vdd-0.68} v(xdut.vg)=1.06 v(xdut.nb)=0.55 v(xdut.xcore.c)=0.55
.nodeset v(xdut.xcore.x)=0.09 v(xdut.xstack.g1)=0.58 v(xdut.xstack.g2)=0.79
.nodeset v(xdut.xstack.q1)=0.16 v(xdut.xstack.q2)=0.32 v(xdut.xstack.q3)=0.33 v(vref)=0.98
.nodeset v(xdut.xstartup.st)={vdd} v(xdut.xstartup.tm)={vdd} v(xdut.xstartup.hr)=0.86

* KLU gives wrong .noise results in this ngspice, so Sparse is set here.
.option sparse

.control
op
let i_op = i(vm)
let v_op = v(vref)
set keep_i_op = "$&i_op"
set keep_v_op = "$&v_op"

* ---- spot densities at exactly 100 Hz and 1 kHz --------------------------------
noise v(vref) vh dec 1 100 1k
setplot previous
let f_a = frequency[0]
let f_b = frequency[1]
let vn_a = onoise_spectrum[0]
let vn_b = onoise_spectrum[1]
set keep_f_a = "$&f_a"
set keep_f_b = "$&f_b"
set keep_vn_a = "$&vn_a"
set keep_vn_b = "$&vn_b"

* ---- integrated from 0.1 to 10 Hz ----------------------------------------------
noise v(vref) vh dec 20 0.1 10
let vn_band = onoise_total

let i_s_na = $keep_i_op * 1e9
let vref_op_v = $keep_v_op
print i_s_na vref_op_v

* The figures stand only for a conducting core, the exact spot frequencies
* and a positive noise power, since a device that returns negative thermal
* noise would make the spectrum read low or nan.
let conducting = $keep_i_op gt 2n
let spot_ok = (abs($keep_f_a - 100) lt 0.01) * (abs($keep_f_b - 1000) lt 0.1)
let power_ok = ($keep_vn_a gt 0) * ($keep_vn_b gt 0) * (vn_band gt 0)
if conducting * spot_ok * power_ok
  let vn_100hz_nv = $keep_vn_a * 1e9
  let vn_1khz_nv = $keep_vn_b * 1e9
  let vn_0p1_10hz_uv = vn_band * 1e6
  print vn_100hz_nv vn_1khz_nv vn_0p1_10hz_uv
else
  echo "noise figures withheld: conducting $&conducting, spot frequencies $&spot_ok, positive power $&power_ok"
end
.endc
.end
