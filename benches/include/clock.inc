* CLK40 with real edges, rising at every multiple of 25 ns
vclk clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n 12n 25n)
rclk clk_s CLK40 200
