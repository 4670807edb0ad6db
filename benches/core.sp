* core testbench
* ----------------------------------------------------------------------------
* core.sp    band-pass f0 and Q of the core at code 32
* ----------------------------------------------------------------------------
.option num_threads=1
.include benches/include/conditions.inc

* ============================================================================
* Supply, references, master bias
* ============================================================================
vdd vdd 0 {vdd}
vcm_src cm_src 0 {vcm}
rcm cm_src vcm {rs_vcm}
ccm vcm 0 10p
vrst_src rst_src 0 {vrst}
rrst rst_src vrst 100
crst vrst 0 10p
vthr_src thr_src 0 {vthr}
rthr thr_src vthr 100
cthr vthr 0 10p
rcalp vcm vcalp 100
rcaln vcm vcaln 100
* PTAT master bias, 10 uA at 27 C, 10 Mohm source resistance
bbias vdd ibias i=10u*(temper+273.15)/300.15
rbias vdd ibias 10meg

* ============================================================================
* Code 32 with the half-LSB leg, Q setting 1
* ============================================================================
* logic levels through 1 kohm, as a kit gate drives them
vhi hi_src 0 {vdd}
rhi hi_src hi 1k
rlo lo 0 1k
* The bias DAC is the schematic, a fixture of this bench and not a cell
* under test.
.include $ROOT/cells/bias_dac.spice
xdac vdd 0 ibias hi lo lo lo lo lo hi vtail vfold vcp vcn bias_dac

* sb on, sc and sd off; the replica idles with en, rst, join, swap and
* sample low
xcore vdd 0 iin lp bp hp bs ap vcm vtail vfold vcp vcn hi lo lo hi lo hi
+ vcalp vcaln vrst vthr lo hi lo hi lo hi lo hi lo hi cr_s cr2_s core
ccrs cr_s 0 10f
ccr2s cr2_s 0 10f

* ============================================================================
* Source and loads
* ============================================================================
* input current with 1 Mohm and 0.2 pF; outputs into 10 kohm and 0.2 pF to
* vcm through zero-volt sense sources
iin_src vcm iin dc 0 ac 1
rin iin vcm 1meg
cin iin 0 0.2p
vsense_lp lp lp_t 0
rload_lp lp_t vcm 10k
cload_lp lp_t vcm 0.2p
vsense_bp bp bp_t 0
rload_bp bp_t vcm 10k
cload_bp bp_t vcm 0.2p
vsense_hp hp hp_t 0
rload_hp hp_t vcm 10k
cload_hp hp_t vcm 0.2p
vsense_bs bs bs_t 0
rload_bs bs_t vcm 10k
cload_bs bs_t vcm 0.2p
vsense_ap ap ap_t 0
rload_ap ap_t vcm 10k
cload_ap ap_t vcm 0.2p

* ============================================================================
* Band-pass peak and half-power points
* ============================================================================
.control
ac dec 200 1e6 100e6
let bpmag = mag(i(vsense_bp))
meas ac bp_peak max bpmag
let edge = bp_peak / sqrt(2)
meas ac f_low when bpmag=edge rise=1
meas ac f_high when bpmag=edge fall=1
if f_high > f_low
  let f0 = sqrt(f_low * f_high)
  let q = f0 / (f_high - f_low)
  let f0_mhz = f0 / 1e6
  echo "core_f0_mhz = $&f0_mhz"
  echo "core_q_bp = $&q"
  echo "core_bp_peak = $&bp_peak"
else
  echo "band-pass edges not found"
  quit 1
end
.endc
.end
