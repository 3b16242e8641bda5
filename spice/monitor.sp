* jabtick delay monitor
.subckt jt_monitor clk_out dut_in dut_out swap clk_smp sample_x sample_y vdd vss

* sample clock
xtspc clk_out clk_smp vdd vss jt_tspc8

* crossbar
xswap dut_in dut_out swap x y vdd vss jt_swap

* matched samplers
xsample_x x clk_smp sample_x vdd vss jt_sampler
xsample_y y clk_smp sample_y vdd vss jt_sampler
.ends jt_monitor
