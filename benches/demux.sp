demux bench: clk250 falling edge to d[15:0]
* ============================================================================
* demux.sp    clk250 falling edge to d[15:0] at the logic
* ============================================================================

.include ../blocks/demux.sp
.include ../blocks/phase_buf.sp
.include ../blocks/slicer.sp

* supply and controls
vsup     vdd      0        {vdd}
ven      en       0        {vdd}
vscm     scm      0        1.2
vsteer   steer    0        0.5

* reset
* Released before the first ck0 edge reaches the divider, as in the lane.
vrst     rsts     0        pwl(0 {vdd} 1n {vdd} 1.05n 0)
rrst     rsts     rst      1k

* ----------------------------------------------------------------------------
* Phase clocks
* ----------------------------------------------------------------------------
* A 500 MHz source through a copy of clock_gen's output stage into phase_buf,
* one a phase, 0.5 ns apart, as the lane drives the demux.
.subckt phase_driver ck en vdd vss first=0
vsrc     src      vss      pulse(0 {vdd} {first} 40p 40p 0.96n 2n)
rsrc     src      a        100
xo1n     z        a        vss    vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xo1p     z        a        vdd    vdd  sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18
xo2n     g        z        vss    vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xo2p     g        z        vdd    vdd  sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.78 as=2.78 pd=19.78 ps=19.78
cwg      g        vss      10f
xpb      g        en       ck     vdd  vss  phase_buf
.ends phase_driver

xck0     ck0      en       vdd    0    phase_driver first=1.5n
xck90    ck90     en       vdd    0    phase_driver first=2.0n
xck180   ck180    en       vdd    0    phase_driver first=2.5n
xck270   ck270    en       vdd    0    phase_driver first=3.0n

* ----------------------------------------------------------------------------
* Other loads of the phase buffers
* ----------------------------------------------------------------------------
* Three slicers and the clock gates of three threshold DACs a phase, as in
* the lane's clocked decks.
.subckt phase_load ck scm steer vdd vss
xsl      scm      scm      ck     vdd  q    qb   dp   dn   vdd  vss  slicer m=3
xlip     lib      ck       vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 m=3
xlin     lib      ck       vss    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 m=3
xlsp     vdd      ck       steer  vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 m=3
xlsn     vdd      ck       steer  vss  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 m=3
.ends phase_load

xld0     ck0      scm      steer  vdd  0    phase_load
xld90    ck90     scm      steer  vdd  0    phase_load
xld180   ck180    scm      steer  vdd  0    phase_load
xld270   ck270    scm      steer  vdd  0    phase_load

* ----------------------------------------------------------------------------
* Decoded bits
* ----------------------------------------------------------------------------
* Each bit toggles every 4 ns, 1 ns after the source edge of the phase that
* takes it, so every output of the demux changes on every word.
vp0      p0s      0        pulse(0 {vdd} 2.5n 50p 50p 3.95n 8n)
vp1      p1s      0        pulse(0 {vdd} 2.5n 50p 50p 3.95n 8n)
vp2      p2s      0        pulse(0 {vdd} 3.0n 50p 50p 3.95n 8n)
vp3      p3s      0        pulse(0 {vdd} 3.5n 50p 50p 3.95n 8n)
rp0b1    p0s      p0b1     1k
rp0b0    p0s      p0b0     1k
rp1b1    p1s      p1b1     1k
rp1b0    p1s      p1b0     1k
rp2b1    p2s      p2b1     1k
rp2b0    p2s      p2b0     1k
rp3b1    p3s      p3b1     1k
rp3b0    p3s      p3b0     1k

* ----------------------------------------------------------------------------
* Device under test and the logic's pins
* ----------------------------------------------------------------------------
xdut     p0b1 p0b0 p1b1 p1b0 p2b1 p2b0 p3b1 p3b0 ck0 ck90 ck180 ck270 rst
+        d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk250 vdd 0 demux

cclk250  clk250   0        20f
cd0      d0       0        20f
cd1      d1       0        20f
cd2      d2       0        20f
cd3      d3       0        20f
cd4      d4       0        20f
cd5      d5       0        20f
cd6      d6       0        20f
cd7      d7       0        20f
cd8      d8       0        20f
cd9      d9       0        20f
cd10     d10      0        20f
cd11     d11      0        20f
cd12     d12      0        20f
cd13     d13      0        20f
cd14     d14      0        20f
cd15     d15      0        20f

.options klu
.tran 5p 28n

.control
run

* delays over three words
* Falls 4 to 6 of clk250 come after the chain has filled. A failed measure
* keeps the last value, so each is cleared first, and any bit that does not
* cross within 2 ns of each fall leaves the figures unprinted.
let half = mean(v(vdd)) / 2
let delay_min = 1
let delay_max = 0
let missed = 0
foreach fall 4 5 6
  let edge = -1
  meas tran edge when v(clk250)=$&half fall=$fall
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let crossing = -1
    meas tran crossing when v(d$bit)=$&half cross=1 td=$&edge
    let delay = crossing - edge
    if edge < 0 or delay <= 0 or delay > 2e-9
      let missed = missed + 1
    end
    if delay < delay_min
      let delay_min = delay
    end
    if delay > delay_max
      let delay_max = delay
    end
  end
end
let demux_delay_min_ns = delay_min * 1e9
let demux_delay_max_ns = delay_max * 1e9
if missed = 0
  echo "demux_delay_min_ns = $&demux_delay_min_ns"
  echo "demux_delay_max_ns = $&demux_delay_max_ns"
else
  echo "demux bench: $&missed of 48 crossings missing"
end

* CPU of this run
shell sh $ROOT/tools/cpu_minutes.sh $$
.endc

.end
