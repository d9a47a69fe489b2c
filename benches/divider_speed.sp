* divider_speed: highest input frequency at which the divider counts all eight ratios (16..30)
*
* Run by benches/divider.py at ss (the schematic target of 1.8 GHz at ss, room for extraction's loss),
* which puts the corner's models and .param vdd, the cells div2, div23_dcvsl and div23_c2mos and
* their parent blocks/divider.spice above this text; it is no bench of its own.
*
* Method. One divider is driven from a pair of 1.8 V inverters (pfet 2/0.15, nfet 1/0.15) fed
* by ideal complementary pulses with 40 ps edges whose frequency sweeps geometrically (a chirp;
* the input phase ph, in cycles, is known exactly at every instant). The ratio bits N0..N2 come
* from an ideal 3-bit counter (two track-and-hold stages) that steps once per output cycle,
* just after FB falls, which is outside every cell's sampling window; so the ratio changes
* every output cycle and runs 16, 18, ... 30, 16, ... A cycle (FB rising edge to the next) is
* good when the input phase it spans rounds to 16 + 2n (a miscount is a whole input cycle), n the count
* that held during it; the span is taken between FB edges, so it is first corrected by the
* divider's latency D times the frequency change over the cycle (D estimated from the good
* cycles, starting at 0.8 ns). No FB edge over the last 32 input cycles, or none in the first
* 40 after the reset is released, counts as a failure.
* Pass 1 locates the failure on a rising chirp (1.2 to 6 GHz, 240 input cycles, step 1/25 of
* the fastest period). Pass 2 measures it on a falling chirp from 1.06 to 0.85 times the pass-1
* figure (320 input cycles, step 1/50 of the fastest period): fmax_ghz is the input frequency
* at the start of the run of good cycles that ends the sweep, i.e. every output cycle below it,
* all eight ratios in turn, counted correctly (the run must hold at least eight cycles).
* The loop over FB edges ends where the search for the next edge fails (its log then shows
* "measure tn when(WHEN) : out of interval", which benches/divider.py accepts for that measure only).
* fmax_all_ratios_ghz is the lowest, over the eight ratios, of the highest frequency at which
* each counted correctly within that run (each ratio is shown to count at or above it).

.option method=trap
Vdd vdd 0 {vdd}

* ---- chirped ideal complementary pulses, 40 ps edges ----
* f(t) = f0 exp(t/tau); ph(t) = f0 tau (exp(t/tau) - 1); x = frac(ph); e = edge in cycles
Vf0  f0n  0 dc 1.5e9
Vtau taun 0 dc 67e-9
Bph  ph 0 V = v(f0n)*v(taun)*(exp(time/v(taun)) - 1)
Bfr  fr 0 V = v(f0n)*exp(time/v(taun))
Ba   a  0 V = {vdd}*max(0, min(1, min((v(ph)-floor(v(ph)))/(40e-12*v(fr)), (0.5 + 40e-12*v(fr) - (v(ph)-floor(v(ph))))/(40e-12*v(fr)))))
Bb   b  0 V = {vdd} - v(a)
Xp1 ckb a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xn1 ckb a 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xp2 ck  b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xn2 ck  b 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15

* ---- device under test: FB loaded by the PFD flip-flop's CLK pin ----
Vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Xdut ck ckb rst n0 n1 n2 fb vdd 0 divider
Cfb fb 0 3f

* ---- ideal ratio counter: A tracks (B+1) mod 8 while FB is high, B tracks A while FB is low ----
Btrka 0 ca I = 0.05*(v(cb) + 1 - 8*floor((v(cb) + 1.5)/8) - v(ca))*u(v(fb) - {vdd}/2)
Ctrka ca 0 1p
Rtrka ca 0 1e9
Btrkb 0 cb I = 0.05*(v(ca) - v(cb))*u({vdd}/2 - v(fb))
Ctrkb cb 0 1p
Rtrkb cb 0 1e9
Bcnt cnt 0 V = floor(v(cb) + 0.5)
Bn0 n0 0 V = {vdd}*(floor(v(cnt)+0.5) - 2*floor((v(cnt)+0.5)/2))
Bn1 n1 0 V = {vdd}*(floor((v(cnt)+0.5)/2) - 2*floor((v(cnt)+0.5)/4))
Bn2 n2 0 V = {vdd}*floor((v(cnt)+0.5)/4)

.control
set num_threads=1
set fail1 = 0
set fmaxv = 0
set fallv = 0
foreach p 1 2
  if $p = 1
    let f0 = 1.2e9
    let f1 = 6e9
    let tmax = 1/(25*f1)
  else
    let f0 = 1.06*$fail1
    let f1 = 0.85*$fail1
    let tmax = 1/(50*f0)
  end
  let ncyc = 240
  if $p = 2
    let ncyc = 320
  end
  let tau = ncyc/(f1 - f0)
  let tstop = tau*ln(f1/f0) + 2e-9
  set f0s = "$&f0"
  alter vf0 dc = $&f0
  alter vtau dc = $&tau
  tran $&tmax $&tstop 0 $&tmax
  let vm = 0.5*v(vdd)[0]
  let phend = v(ph)[length(v(ph))-1]
  let fend = v(fr)[length(v(fr))-1]
  set ffirstbad = 0
  set frun = 0
  let ngood = 0
  let nbad = 0
  set r16 = 0
  set r18 = 0
  set r20 = 0
  set r22 = 0
  set r24 = 0
  set r26 = 0
  set r28 = 0
  set r30 = 0
  let tk = 0
  let tn = 0
  meas tran tk when v(fb)=$&vm rise=1
  let tprev = tk
  if tk > 0
    meas tran fk find v(fr) at=$&tk
    set frun = "$&fk"
* the first FB edge comes about 16 input cycles after the reset is released; later means the
* divider was not counting at the start of the chirp
    meas tran ph0 find v(ph) at=1.05e-9
    meas tran ph1 find v(ph) at=$&tk
    if ph1 - ph0 > 40
      let nbad = nbad + 1
      echo pass $p: no output edge from the start down to $&fk Hz
      if $ffirstbad = 0
        set ffirstbad = "$&fk"
      end
    end
  end
  let dest = 0.8e-9
  let k = 1
  let done = 0
  while done = 0
    let kn = k + 1
    meas tran tn when v(fb)=$&vm rise=$&kn
    if tn <= tprev
      let done = 1
    else
      meas tran pha find v(ph) at=$&tprev
      meas tran phb find v(ph) at=$&tn
      meas tran cc find v(cnt) at=$&tprev
      meas tran fk find v(fr) at=$&tprev
      meas tran fn find v(fr) at=$&tn
      let nexp = 16 + 2*cc
      let df = fn - fk
      let nmeas = phb - pha - dest*df
      if abs(nmeas - nexp) < 0.5
        let ngood = ngood + 1
        if abs(df) > 5e7
          let dnew = (phb - pha - nexp)/df
          if dnew > 0
            if dnew < 3e-9
              let dest = 0.5*dest + 0.5*dnew
            end
          end
        end
          if nexp = 16
            if $r16 = 0
              set r16 = "$&fk"
            end
          end
          if nexp = 18
            if $r18 = 0
              set r18 = "$&fk"
            end
          end
          if nexp = 20
            if $r20 = 0
              set r20 = "$&fk"
            end
          end
          if nexp = 22
            if $r22 = 0
              set r22 = "$&fk"
            end
          end
          if nexp = 24
            if $r24 = 0
              set r24 = "$&fk"
            end
          end
          if nexp = 26
            if $r26 = 0
              set r26 = "$&fk"
            end
          end
          if nexp = 28
            if $r28 = 0
              set r28 = "$&fk"
            end
          end
          if nexp = 30
            if $r30 = 0
              set r30 = "$&fk"
            end
          end
      else
        let nbad = nbad + 1
        if $ffirstbad = 0
          set ffirstbad = "$&fk"
        end
        echo pass $p: bad cycle at $&fk Hz: expected $&nexp input cycles, counted $&nmeas
        let ngood = 0
        set frun = "$&fn"
        set r16 = 0
        set r18 = 0
        set r20 = 0
        set r22 = 0
        set r24 = 0
        set r26 = 0
        set r28 = 0
        set r30 = 0
      end
      let tprev = tn
      let k = k + 1
      if k > 300
        let done = 1
      end
    end
  end
* no output edge over the last 32 input cycles of the run: the divider stopped there
  if tk > 0
    meas tran phl find v(ph) at=$&tprev
    meas tran fl find v(fr) at=$&tprev
  else
    let phl = 0
    let fl = v(fr)[0]
  end
  if phend - phl > 32
    echo pass $p: no output edge after $&fl Hz
    if $ffirstbad = 0
      set ffirstbad = "$&fl"
    end
    let ngood = 0
    set frun = 0
  end
  let nk = k - 1
  echo pass $p: $&nk output cycles checked, $&nbad bad, $&ngood good at the end
  if $p = 1
    if $ffirstbad = 0
      set fail1 = "$&fend"
    else
      set fail1 = $ffirstbad
    end
    echo pass 1: first failure near $fail1 Hz
  else
    if ngood < 8
      echo pass 2: fewer than eight good cycles at the end: not every ratio verified
    end
    set fmaxv = $frun
    if nbad = 0
      echo pass 2: no bad cycle: fmax_ghz is a lower bound
    end
  end
  if $p = 2
    echo pass $p: ratio 16 counted correctly at $r16 Hz and below
    echo pass $p: ratio 18 counted correctly at $r18 Hz and below
    echo pass $p: ratio 20 counted correctly at $r20 Hz and below
    echo pass $p: ratio 22 counted correctly at $r22 Hz and below
    echo pass $p: ratio 24 counted correctly at $r24 Hz and below
    echo pass $p: ratio 26 counted correctly at $r26 Hz and below
    echo pass $p: ratio 28 counted correctly at $r28 Hz and below
    echo pass $p: ratio 30 counted correctly at $r30 Hz and below
  end
  let fall = 1e12
  if $r16 < fall
    let fall = $r16
  end
  if $r18 < fall
    let fall = $r18
  end
  if $r20 < fall
    let fall = $r20
  end
  if $r22 < fall
    let fall = $r22
  end
  if $r24 < fall
    let fall = $r24
  end
  if $r26 < fall
    let fall = $r26
  end
  if $r28 < fall
    let fall = $r28
  end
  if $r30 < fall
    let fall = $r30
  end
  set fallv = "$&fall"
end
let fmax_ghz = $fmaxv/1e9
let fall_ghz = $fallv/1e9
echo every output cycle below fmax counted correctly (ratio stepping 16..30 each cycle)
echo each ratio counted correctly at or above fmax_all_ratios_ghz = $&fall_ghz
echo fmax_ghz = $&fmax_ghz
.endc
