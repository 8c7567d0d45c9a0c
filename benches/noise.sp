* noise: heida_cmp input-referred noise, probit fit over device trnoise
* ----------------------------------------------------------------------
* noise.sp  input-referred noise of heida_cmp by probit and .noise
* ----------------------------------------------------------------------

.option num_threads=1 noinit
.param vin=0 vcm={vdd/2} cycles=30 devnoise=1 innoise=0 delay=55p tmax=20p window=3n
.param hold=0 hdp={vdd} hdn={vdd} hxp={vdd} hxn={vdd} ht=0
.param nt=10n latch=0 ainput=0 axa=0 axb=0 axt=0 axna=0 axnb=0 axpa=0 axpb=0

* ------------------------------------------------------------ device
* Every decision is one transient from the reset operating point, and
* CLK rises once, after the delay. The decision is the sign of XN - XP
* at the end of a 3 ns window. The latch regenerates on from there
* without noise, so even a split of a few mV decides, and only one within
* 10 uV of zero counts as undecided. The NAND latch loads XP and XN
* unequally with its held decision, which moves the threshold, so the
* operating point always holds OUTP low, as after a negative decision.
* The delay of 55 ps keeps CLK's corners off the 20 ps grid of the
* noise sources: ngspice stops with too small a step where two
* breakpoints nearly coincide.
Xdut vdd 0 inp inn clk outp outn valid heida_cmp
Vdd  vdd 0 {vdd}
Vclk clk 0 pulse({hold*vdd} {vdd} {delay} 100p 100p 10n 20n)
Vid  id sum dc {vin} ac 1
Ep   inp cm id 0 0.5
En   inn cm id 0 -0.5
Vcm  cm 0 {vcm}
Cop  outp 0 5f
Con  outn 0 5f
Cva  valid 0 5f
.ic v(outp)=0 v(outn)={vdd}

* ------------------------------------------------------------ input noise
* For the cross-check only: one Gaussian draw per decision, held for the
* whole of it. A trnoise source ramps between its samples, which spread
* over an integration of 0.7 ns averaged the input noise down by 7 %. It
* is silent until the sweep.
Vinn sum 0 dc 0 trrandom(2 1 0 {ainput} 0)

* ------------------------------------------------------------ hold
* For .noise the inner nets are held at one moment of the evaluation
* through noiseless 1 ohm resistors, so a resistor's voltage is the
* noise current that the devices on its net deliver. Otherwise the
* resistors are 1 Tohm.
Rhdp xdut.dp hdp {1+(1-hold)*1e12} noisy=0
Rhdn xdut.dn hdn {1+(1-hold)*1e12} noisy=0
Rhxp xdut.xp hxp {1+(1-hold)*1e12} noisy=0
Rhxn xdut.xn hxn {1+(1-hold)*1e12} noisy=0
Rht  xdut.t  ht  {1+(1-hold)*1e12} noisy=0
Vhdp hdp 0 {hdp}
Vhdn hdn 0 {hdn}
Vhxp hxp 0 {hxp}
Vhxn hxn 0 {hxn}
Vht  ht  0 {ht}

* ------------------------------------------------------------ device noise
* Each source carries one device's drain-current noise, white up to
* 1/(2 nt). The sweep sets nt = 20 ps, so 25 GHz, 7 to 20 times the
* noise bandwidth 1/(2 t) of the 150 to 400 ps integration of the
* extracted cell over the corners. The input pair and tail are switched on with CLK, the latch
* only from the moment it conducts: before then XP and XN float, and a
* constant source would integrate on them. The sources stay silent and
* coarse until the sweep.
Vgin  gin  0 pulse(0 1 {delay} 100p 100p 10n 20n)
Vgl   gl   0 pulse(0 1 {delay+latch} 10p 10p 10n 20n)
Vnxa  nxa  0 dc 0 trnoise({axa} {nt} 0 0)
Vnxb  nxb  0 dc 0 trnoise({axb} {nt} 0 0)
Vnxt  nxt  0 dc 0 trnoise({axt} {nt} 0 0)
Vnxna nxna 0 dc 0 trnoise({axna} {nt} 0 0)
Vnxnb nxnb 0 dc 0 trnoise({axnb} {nt} 0 0)
Vnxpa nxpa 0 dc 0 trnoise({axpa} {nt} 0 0)
Vnxpb nxpb 0 dc 0 trnoise({axpb} {nt} 0 0)
Bxa   xdut.dp xdut.t  i=v(nxa)*v(gin)
Bxb   xdut.dn xdut.t  i=v(nxb)*v(gin)
Bxt   xdut.t  0       i=v(nxt)*v(gin)
Bxna  xdut.xp xdut.dp i=v(nxna)*v(gl)
Bxnb  xdut.xn xdut.dn i=v(nxnb)*v(gl)
Bxpa  vdd     xdut.xp i=v(nxpa)*v(gl)
Bxpb  vdd     xdut.xn i=v(nxpb)*v(gl)

* ------------------------------------------------------------ settings
* The control block reads these through the voltages of their nodes.
Vcycles kcycles 0 {cycles}
Vdevice kdevice 0 {devnoise}
Vinput  kinput  0 {innoise}
Vdelay  kdelay  0 {delay}
Vtmax   ktmax   0 {tmax}
Vwindow kwindow 0 {window}

* ------------------------------------------------------------ figures
.control
* Vectors made before the first analysis are seen from every plot.
let cycles = 0
let devnoise = 0
let innoise = 0
let delay = 0
let midrail = 0
let stop = 0
let tmax = 0
let integration = 0
let latch = 0
let estimate = 0
let low = 0
let high = 0
let probe = 0
let threshold = 0
let guess = 0
let highs = 0
let invalid = 0
let cycle = 0
foreach device xa xb xt xna xnb xpa xpb
  let s_$device = 0
end

op
let cycles = v(kcycles)
let devnoise = v(kdevice)
let innoise = v(kinput)
let delay = v(kdelay)
let midrail = v(vdd) / 2
let stop = delay + v(kwindow)
let tmax = v(ktmax)
set stop = "$&stop"
set tmax = "$&tmax"
destroy all

* ------------------------------------------------ freeze points
* One decision at zero input without noise. The input pair is held
* where DP and DN have fallen to 3/4 of the supply, the latch where XP
* and XN have. The latch conducts from when XP and XN are 5 % below the
* supply.
tran 1p $stop
let half = 0.5 * v(vdd)
let level = 0.75 * v(vdd)
let start = 0.95 * v(vdd)
let dcommon = (v(xdut.dp) + v(xdut.dn)) / 2
let xcommon = (v(xdut.xp) + v(xdut.xn)) / 2
set from = "$&delay"
meas tran clock_mid when v(clk)=half rise=1
meas tran freeze_in when dcommon=level fall=1 td=$from
meas tran freeze_latch when xcommon=level fall=1 td=$from
meas tran latch_on when xcommon=start fall=1 td=$from
let integration = latch_on - clock_mid
let latch = latch_on - delay

* ------------------------------------------------ .noise at the freeze points
* Each device's noise reaches the resistors of both its nets. With
* resistor currents ja and jb, the densities of ja, jb and ja - jb keep
* the devices between a and b, a and a supply, b and a supply apart.
* Read at 1 GHz, in the integration's band.
set plot = $curplot
alterparam hold = 1
foreach point freeze_in freeze_latch
  setplot $plot
  let at = $point
  set at = "$&at"
  foreach net dp dn xp xn t
    meas tran held_v find v(xdut.$net) at=$at
    set held = "$&held_v"
    alterparam h$net = $held
  end
  reset
  foreach net dp dn xp xn t
    noise v(xdut.$net) vid lin 1 1g 1g
    let density = mean(onoise_spectrum)^2
    set {$point}_$net = "$&density"
  end
  noise v(xdut.dp,xdut.xp) vid lin 1 1g 1g
  let density = mean(onoise_spectrum)^2
  set {$point}_dpxp = "$&density"
  noise v(xdut.dn,xdut.xn) vid lin 1 1g 1g
  let density = mean(onoise_spectrum)^2
  set {$point}_dnxn = "$&density"
  noise v(xdut.dp,xdut.dn) vid lin 1 1g 1g
  let density = mean(inoise_spectrum)^2
  set {$point}_input = "$&density"
end
alterparam hold = 0
destroy all

* ------------------------------------------------ device densities
* in A^2/Hz: the input pair and tail at the first point, the latch at
* the second
let s_xna = ($freeze_in_dpxp - $freeze_in_dp - $freeze_in_xp) / 2
let s_xnb = ($freeze_in_dnxn - $freeze_in_dn - $freeze_in_xn) / 2
let s_xa = $freeze_in_dp - s_xna
let s_xb = $freeze_in_dn - s_xnb
let s_xt = $freeze_in_t - s_xa - s_xb
let s_xna = ($freeze_latch_dpxp - $freeze_latch_dp - $freeze_latch_xp) / 2
let s_xnb = ($freeze_latch_dnxn - $freeze_latch_dn - $freeze_latch_xn) / 2
let s_xpa = $freeze_latch_xp - s_xna
let s_xpb = $freeze_latch_xn - s_xnb
foreach device xa xb xt xna xnb xpa xpb
  if s_$device lt 0
    if s_$device lt -1e-3 * s_xa
      echo Error: the noise density of $device comes out negative
    end
    let s_$device = 0
  end
  let noise_{$device}_pa = 1e12 * sqrt(s_$device)
end
print noise_xa_pa noise_xb_pa noise_xt_pa noise_xna_pa noise_xnb_pa noise_xpa_pa noise_xpb_pa

* ------------------------------------------------ .noise estimate
* The input-referred density of the first point through a boxcar of the
* integration time, from CLK's midpoint until XP and XN start to fall,
* whose noise bandwidth is 1/(2 t)
let estimate = sqrt($freeze_in_input / (2 * integration))
let integration_ps = 1e12 * integration
let estimate_uv = 1e6 * estimate
print integration_ps estimate_uv

* ------------------------------------------------ threshold without noise
let low = -10m
let high = 10m
let probe = 0
while probe < 12
  let middle = (low + high) / 2
  set middle = "$&middle"
  alterparam vin = $middle
  reset
  tran 10p $stop 0 $tmax
  let last = length(time) - 1
  if v(xdut.xn)[last] gt v(xdut.xp)[last]
    let high = middle
  else
    let low = middle
  end
  destroy all
  let probe = probe + 1
end
let threshold = (low + high) / 2
let threshold_uv = 1e6 * threshold
print threshold_uv

* ------------------------------------------------ probit sweep
* Seven inputs from -3 to +3 times the expected sigma about the
* threshold, each with its own fresh decisions. With 30 decisions an
* input the fitted sigma scatters by about 12 % (one sigma) from run to
* run; probit.py prints its standard error as noise_error_uv.
let nt = 20p
let guess = sqrt((devnoise * estimate)^2 + innoise^2)
foreach device xa xb xt xna xnb xpa xpb
  let amplitude = devnoise * sqrt(s_$device / (2 * nt))
  set amplitude = "$&amplitude"
  alterparam a$device = $amplitude
end
if devnoise gt 0
  set nt = "$&nt"
  alterparam nt = $nt
end
set latch = "$&latch"
alterparam latch = $latch
set innoise = "$&innoise"
alterparam ainput = $innoise
set cycles = "$&cycles"
foreach step -3 -2 -1 0 1 2 3
  let input = threshold + $step * guess
  set input = "$&input"
  alterparam vin = $input
  reset
  let highs = 0
  let invalid = 0
  let cycle = 0
  while cycle lt cycles
    tran 10p $stop 0 $tmax
    let last = length(time) - 1
    let split = v(xdut.xn)[last] - v(xdut.xp)[last]
    if abs(split) lt 1e-5
      let invalid = invalid + 1
    end
    if split gt 0
      let highs = highs + 1
    end
    destroy all
    let cycle = cycle + 1
  end
  echo probit vin=$input high=$&highs total=$cycles invalid=$&invalid
end
.endc

.end
