* noise: heida_cmp input-referred noise, probit fit over device trnoise
* ----------------------------------------------------------------------
* noise.sp  input-referred noise of heida_cmp by probit and .noise
* ----------------------------------------------------------------------

.option num_threads=1 noinit
.param vin=0 vcm={vdd/2} devnoise=1 innoise=0 delay=55p window=3n
.param pilot=60 decisions=160 resolution=16 reading=2.5
.param hold=0 hdp={vdd} hdn={vdd} hxp={vdd} hxn={vdd} ht=0
.param nt=10n latch=0 ainput=0 axa=0 axb=0 axt=0 axna=0 axnb=0 axpa=0 axpb=0

* ------------------------------------------------------------ device
* Every decision is one transient from the reset operating point, and
* CLK rises once, after the delay. The decision is the sign of XN - XP
* when the latch has regenerated for 2.5 integration times after CLK's
* midpoint (3.2 ns at ss_hot, 1.1 ns at ff_cold), where an input 100 uV
* from the threshold has split XP and XN by 10 to 13 mV at every corner
* (a gain of 100 to 125 from the input). Noise that the latch adds later
* is divided by that gain. A split within 10 uV of zero is counted as
* undecided and still taken by its sign. The NAND latch loads XP and XN
* unequally with its held decision, which moves the threshold, so the
* operating point always holds OUTP low, as after a negative decision.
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
* 1/(2 nt) and then rolling off, because trnoise ramps between its
* samples. The sweep sets nt to 1/16 of the integration time t, so the
* band is 8 times the noise bandwidth 1/(2 t) of the integration. The
* ramps average a boxcar integration's variance down by about
* 0.46 nt / t, which lowers sigma by 1.4 % at nt = t/16. ngspice steps
* the transient at every sample, so nt sets the bench's time: at the
* first bench's 20 ps, 1/62 of the integration at ss_hot and 1/20 at
* ff_cold, a decision took about three times as long.
* The input pair and tail are switched on with CLK, the latch
* only from the moment it conducts: before then XP and XN float, and a
* constant source would integrate on them. The sources stay silent until
* the sweep, and coarse until the threshold search.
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
Vpilot  kpilot  0 {pilot}
Vdecide kdecide 0 {decisions}
Vresol  kresol  0 {resolution}
Vread   kread   0 {reading}
Vdevice kdevice 0 {devnoise}
Vinput  kinput  0 {innoise}
Vdelay  kdelay  0 {delay}
Vwindow kwindow 0 {window}

* ------------------------------------------------------------ figures
.control
* Vectors made before the first analysis are seen from every plot.
let pilot = 0
let decisions = 0
let resolution = 0
let reading = 0
let devnoise = 0
let innoise = 0
let delay = 0
let midrail = 0
let stop = 0
let integration = 0
let latch = 0
let estimate = 0
let low = 0
let high = 0
let probe = 0
let threshold = 0
let guess = 0
let highs = 0
let cycle = 0
let index = 0
let nt = 0
let read = 0
let centre = 0
let sigma = 0
let edges = vector(4)
let phase = vector(4)
let near = 0
let far = 0
let tries = 0
let clear = 0
let stuck = 0
let nt_ps = 0
let read_ps = 0
let middle = 0
let last = 0
let split = 0
let done = 0
let count = 0
let input = 0
let place = vector(8)
let fraction = vector(2)
let quantile = vector(2)
let p = 0
let tail = 0
let root = 0
let z = 0
let spread = 0
let pilot_sigma_uv = 0
let pilot_centre_uv = 0
foreach device xa xb xt xna xnb xpa xpb
  let s_$device = 0
end

op
let pilot = v(kpilot)
let decisions = v(kdecide)
let resolution = v(kresol)
let reading = v(kread)
let devnoise = v(kdevice)
let innoise = v(kinput)
let delay = v(kdelay)
let midrail = v(vdd) / 2
let stop = delay + v(kwindow)
set stop = "$&stop"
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
let read = clock_mid + reading * integration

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

* ------------------------------------------------ noise grid and read time
* The sources' sample time nt is 1/resolution of the integration time,
* and the decision is read at CLK's midpoint plus reading integration
* times. ngspice stops with too small a step where a source's sample
* nearly meets another breakpoint, so nt is shortened by 1 % at a time
* until CLK's corners and the latch gate's first corner lie at least a
* tenth of nt from every sample, and the read time lies midway between
* two samples.
let nt = integration / resolution
let edges[0] = delay
let edges[1] = delay + 100p
let edges[2] = delay + latch
let edges[3] = delay + latch + 10p
let tries = 0
let clear = 0
while clear eq 0
  let phase = edges / nt - floor(edges / nt)
  let near = vecmin(phase)
  let far = 1 - vecmax(phase)
  if near ge 0.1 and far ge 0.1
    let clear = 1
  else
    let nt = 0.99 * nt
    let tries = tries + 1
  end
  if tries gt 30
    echo Error: no noise sample time in 30 steps of 1 % keeps clear of CLK and the latch gate
    let clear = 1
    let stuck = 1
  end
end
let read = (floor(read / nt) + 0.5) * nt
let nt_ps = 1e12 * nt
let read_ps = 1e12 * read
print nt_ps read_ps
set nt = "$&nt"
set read = "$&read"
set latch = "$&latch"
alterparam nt = $nt
alterparam latch = $latch
reset

* ------------------------------------------------ threshold without noise
* Bisection over +-10 mV in 12 steps of the noiseless decision on the
* same time grid as the noisy ones. alter keeps the parsed circuit.
let low = -10m
let high = 10m
let probe = 0
while probe < 12
  let middle = (low + high) / 2
  alter vid dc = $&middle
  tran 10p $read 0 $nt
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

* ------------------------------------------------ noise sources on
let guess = sqrt((devnoise * estimate)^2 + innoise^2)
foreach device xa xb xt xna xnb xpa xpb
  let amplitude = devnoise * sqrt(s_$device / (2 * nt))
  set amplitude = "$&amplitude"
  alterparam a$device = $amplitude
end
set innoise = "$&innoise"
alterparam ainput = $innoise
reset

* ------------------------------------------------ decisions
* Each input gets its own fresh decisions. Every decision is logged
* with the input's index and its split in V, and each input ends with
* a probit line that names its index, its input and its count, so that
* probit.py can count the decisions itself. A transient that stops
* before the read time logs no decision for that run.
* The inputs come in two stages. The pilot places pilot decisions at
* the threshold +-1.6 times the .noise estimate; its two fractions of
* high decisions give a first sigma and centre through the inverse
* normal (Abramowitz and Stegun 26.2.23, within 4.5e-4). The main stage
* places decisions at the centre +-1.3, 1.6 and 1.9 of that sigma,
* where a decision says most about sigma (each within 9 % of the best
* at 1.57). With 60 and 6 x 160 decisions the fitted sigma scatters by
* about 4 % (one sigma). Without a clear noise grid no input is run, so
* probit.py finds no probit line.
let place[0] = threshold - 1.6 * guess
let place[1] = threshold + 1.6 * guess
let index = 0
while index lt 8 and stuck eq 0
  if index eq 2
*   the pilot's sigma and centre from its two fractions, each held
*   within half a decision of 0 and 1
    foreach side 0 1
      let p = fraction[$side]
      if p lt 0.5 / pilot
        let p = 0.5 / pilot
      end
      if p gt 1 - 0.5 / pilot
        let p = 1 - 0.5 / pilot
      end
      let tail = p
      if p gt 0.5
        let tail = 1 - p
      end
      let root = sqrt(-2 * ln(tail))
      let z = root - (2.515517 + 0.802853 * root + 0.010328 * root^2) / (1 + 1.432788 * root + 0.189269 * root^2 + 0.001308 * root^3)
      if p lt 0.5
        let z = -z
      end
      let quantile[$side] = z
    end
    let spread = quantile[1] - quantile[0]
    if spread lt 0.5
      let spread = 0.5
    end
    let sigma = 3.2 * guess / spread
    if sigma lt guess / 3
      let sigma = guess / 3
    end
    if sigma gt 3 * guess
      let sigma = 3 * guess
    end
    let centre = threshold - sigma * (quantile[0] + quantile[1]) / 2
    let pilot_sigma_uv = 1e6 * sigma
    let pilot_centre_uv = 1e6 * centre
    print pilot_sigma_uv pilot_centre_uv
    let place[2] = centre - 1.9 * sigma
    let place[3] = centre - 1.6 * sigma
    let place[4] = centre - 1.3 * sigma
    let place[5] = centre + 1.3 * sigma
    let place[6] = centre + 1.6 * sigma
    let place[7] = centre + 1.9 * sigma
  end
  let count = decisions
  if index lt 2
    let count = pilot
  end
  let input = place[index]
  alter vid dc = $&input
  let highs = 0
  let done = 0
  let cycle = 0
  while cycle lt count
    tran 10p $read 0 $nt
    let last = length(time) - 1
    if time[last] ge 0.999 * read
      let split = v(xdut.xn)[last] - v(xdut.xp)[last]
      echo decision input=$&index split=$&split
      let done = done + 1
      if split gt 0
        let highs = highs + 1
      end
    end
    destroy all
    let cycle = cycle + 1
  end
  if index lt 2 and done gt 0
    let fraction[$&index] = highs / done
  end
  echo probit input=$&index vin=$&input total=$&count
  let index = index + 1
end
.endc

.end
