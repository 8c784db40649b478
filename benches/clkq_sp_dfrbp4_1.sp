Clock-to-Q spread of sp_dfrbp4_1
* RESET_B low until 1 ns; D of every bit high for the CLK edge at 2 ns and low for the one at 6 ns
* CLK comes from sg13g2_buf_1, every Q and Q_N carries 10 fF
vclk rclk 0 pwl(0 0 2n 0 2.083n {vdd} 4n {vdd} 4.083n 0 6n 0 6.083n {vdd} 8n {vdd} 8.083n 0)
vreset reset_b 0 pwl(0 0 1n 0 1.05n {vdd})
vdata d 0 pwl(0 0 0.5n 0 0.55n {vdd} 4.5n {vdd} 4.55n 0)
vsupply vdd 0 {vdd}
xbuf clk rclk vdd 0 sg13g2_buf_1
xdut d d d d clk reset_b q0 q1 q2 q3 qn0 qn1 qn2 qn3 vdd 0 sp_dfrbp4_1
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cqn0 qn0 0 10f
cqn1 qn1 0 10f
cqn2 qn2 0 10f
cqn3 qn3 0 10f

.control
tran 1p 9n 0 5p
meas tran supply find v(vdd) at=0.5n
let half = supply / 2

* Q of each bit at 50% after each CLK edge at 50%, which must come within 2 ns of its edge;
* clkq_rise_ps_N and clkq_fall_ps_N are bit N's delays, spread_ps the widest gap between bits at one edge
let missing = 0
let spread = 0
foreach edge 2e-9 6e-9
  let tclk = 1
  meas tran tclk when v(clk)=$&half rise=1 td=$edge
  let slowest = 0
  let fastest = 1
  foreach bit 0 1 2 3
    let tq = 1
    meas tran tq when v(q$bit)=$&half cross=1 td=$edge
    let late = $edge + 2e-9
    if tq > late
      let missing = missing + 1
    end
    let delay = tq - tclk
    let delay_ps = delay * 1e12
    if $edge < 4e-9
      echo clkq_rise_ps_$bit = $&delay_ps
    else
      echo clkq_fall_ps_$bit = $&delay_ps
    end
    if delay > slowest
      let slowest = delay
    end
    if delay < fastest
      let fastest = delay
    end
  end
  if (slowest - fastest) > spread
    let spread = slowest - fastest
  end
end
let spread_ps = spread * 1e12
if missing > 0
  echo clkq failed: $&missing crossings missing
else
  echo spread_ps = $&spread_ps
end
.endc
.end
