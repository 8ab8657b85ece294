* input-referred noise of strongarm over one integration, an estimate from .noise

.param vref=0.141 hold=0.2

* SUPPLIES
VDD VDD 0 {vdd}
VDRV VDRV 0 {vdd}

* CLOCK
* CLKC starts high, so the operating point of .noise is the integration. The
* transient fires the comparator once more from reset at 20 ns.
VCLK CLKI 0 PULSE({vdd} 0 1n 0.2n 0.2n 19n 100n)
XBCLK CLKI 0 0 VDRV VDRV CLKC sky130_fd_sc_hd__buf_2

* INPUTS
VINP INP 0 DC {vref} AC 1
VINN INN 0 DC {vref}

* DRAIN HOLD
* For .noise, noiseless resistors hold DP and DN near the middle of the swing
* that they integrate over. They are open for the transient.
VHOLD HOLD 0 {hold}
RHP HOLD xcmp.dp 1e12 noisy=0
RHN HOLD xcmp.dn 1e12 noisy=0

* TAIL BIAS
* The comparator's own configuration lists drawn cells only, so the bias is
* read in from its schematic here. Where it is a cell of the configuration,
* as in the macro's, that copy is used instead.
.include ../cells/cmpbias.spice

* DEVICE UNDER TEST
VPD PD 0 0
XBIAS VDD 0 PD PB cmpbias
XCMP VDD 0 INP INN CLKC PB OUTP OUTN strongarm
XLAT VDD 0 OUTP OUTN Q QB srlatch

.control
set num_threads=1
* KLU gives wrong .noise results.
option sparse

* INTEGRATION TIME
* From CLKC at half the supply until DP and DN have risen, on average, by
* twice the hold level, where the latch PMOS takes over.
tran 2p 40n
meas tran vsup find v(vdd) at=1n > /dev/null
meas tran vhold find v(hold) at=1n > /dev/null
let half = vsup/2
let top = 2*vhold
let fail = 1
let tclk = fail
let tend = fail
meas tran tclk when v(clkc)=$&half rise=1 > /dev/null
let dpdn = (v(xcmp.dp) + v(xcmp.dn))/2
meas tran tend when dpdn=$&top rise=1 from=$&tclk > /dev/null
let tint_ns = 1e9*(tend - tclk)
if tint_ns le 0
  echo integration time not found
  quit 1
end

* DENSITY AT THE INTEGRATION POINT
alter rhp = 100
alter rhn = 100
noise v(xcmp.dp, xcmp.dn) vinp dec 10 1e6 1e10
setplot noise1
let density = inoise_spectrum[20]

* INTEGRATED OVER THE WINDOW
* A window of length T passes white noise of one-sided density S as a
* variance of S/(2T).
let noise_uv = 1e6*density/sqrt(2e-9*tran1.tint_ns)
let density_nv = 1e9*density
let tint_ns = tran1.tint_ns
echo "cmpnoise_tint_ns = $&tint_ns"
echo "cmpnoise_density_nv = $&density_nv"
echo "noise_uv = $&noise_uv"
.endc

.end
