// jt_count with its clocks made in the simulator

module count_bench #(
    parameter int SAMPLE_PERIOD_PS = 1600
) (
    input  logic        rst_n,
    input  logic        start,
    input  logic [23:0] total,
    input  logic        sample_x,
    input  logic        sample_y,
    output logic        done,
    output logic [23:0] count00,
    output logic [23:0] count01,
    output logic [23:0] count10,
    output logic [23:0] count11
);

    // Both clocks start low at 1 ns, as the cocotb clocks of the other cases do. They are made here
    // because a clock made by cocotb costs a simulator callback on every edge.
    logic clk_ref = 1'b0;
    logic clk_smp = 1'b0;

    initial #1000 forever #2000 clk_ref = !clk_ref;
    initial #1000 forever #(SAMPLE_PERIOD_PS / 2) clk_smp = !clk_smp;

    jt_count counters (.*);

endmodule
