// jabtick logic testbench harness

`timescale 1ps / 1ps

module jt_logic_bench (
    input  logic        rst_n,
    input  logic        ref_run,
    input  logic [63:0] step,
    input  logic [3:0]  addr,
    input  logic [31:0] wdata,
    input  logic        we,
    output logic [31:0] rdata,
    output logic        done,
    output logic [33:0] outputs
);

    logic       clk_ref = 1'b0;
    logic       clk_div = 1'b0;
    logic       bb = 1'b0;
    logic [3:0] p;
    logic [6:0] code;
    logic [5:0] band;
    logic [7:1] t;
    logic       en;
    logic [1:0] force_level;
    logic [3:0] os;
    logic       lock;
    logic       cal_fail;
    logic       search_fail;

    jt_logic dut (
        .clk_ref     (clk_ref),
        .clk_div     (clk_div),
        .clk_smp     (1'b0),
        .bb          (bb),
        .sample_x    (1'b0),
        .sample_y    (1'b0),
        .rst_n       (rst_n),
        .addr        (addr),
        .wdata       (wdata),
        .we          (we),
        .rdata       (rdata),
        .p           (p),
        .code        (code),
        .band        (band),
        .t           (t),
        .en          (en),
        .force_level (force_level),
        .os          (os),
        .lock        (lock),
        .cal_fail    (cal_fail),
        .search_fail (search_fail),
        .swap        ()
    );

    assign outputs = {search_fail, cal_fail, lock, p, code, band, t, en, force_level, os};

    // reference clock, rising when ref_run rises
    always @(posedge ref_run) begin
        while (ref_run) begin
            clk_ref = 1'b1;
            #2000 clk_ref = 1'b0;
            #2000;
        end
    end

    // One divider period for each write of step: {bb, high time in ps (31 bits), wait in ps to the
    // rising edge (31 bits), a bit that toggles}. One write a period costs the testbench less than four.
    // The detector's decision is applied with the rising edge, and done toggles 1 ps after the falling
    // edge, when bb has been registered. done is a nonblocking assignment, so that this block waits on step
    // again before the testbench sees done and writes the next step at once.
    initial done = 1'b0;
    always @(step) begin
        #(step[31:1]) clk_div = 1'b1;
        bb = step[63];
        #(step[62:32]) clk_div = 1'b0;
        #1 done <= !done;
    end

endmodule
