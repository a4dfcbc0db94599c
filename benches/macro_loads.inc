* ----------------------------------------------------------------------------
* macro_loads.inc     Macro with its next-stage loads and enable driver
* ----------------------------------------------------------------------------

* The including deck supplies vddh, vddl, vload (loads), vdrive (enable driver)
* and en_in, and includes refcore and trickle_refclock itself.

.subckt hv_inverter in out vdd vss
xmp out in vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xmn out in vss vss sg13_hv_nmos w=2u l=0.6u ng=1
.ends hv_inverter

xdut    vddh vddl 0 en vref clk ready trickle_refclock
xdrive  en_in en vdrive 0 hv_inverter

xcvref  vref  0 cap_cmim w=18.3u l=18.3u
xclkinv clk   clk_next   vload 0 hv_inverter
xclkcap clk   0 cap_cmim w=7.9u l=7.9u
xrdyinv ready ready_next vload 0 hv_inverter
xrdycap ready 0 cap_cmim w=7.9u l=7.9u
