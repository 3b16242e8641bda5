// jt_logic with a behavioural oscillator and divider

module logic_bench #(
    parameter logic PRESET = 1'b0
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [31:0] wdata,
    input  logic        we,
    output logic [31:0] rdata,
    output logic [3:0]  p,
    output logic [6:0]  code,
    output logic [5:0]  band,
    output logic [7:1]  t,
    output logic        en,
    output logic [1:0]  force_level,
    output logic [3:0]  os,
    output logic        lock,
    output logic        cal_fail,
    output logic        search_fail,
    output logic        clk_div
);

    // Run each band 3.5% faster than the one above and 12% faster at 0.4 than at 0.6 VDD.
    // With the filter released and the pump on, the loop is taken as locked on N.f.
    function automatic real frequency();
        real level;
        if (en && force_level == 2'b00)
            return 250.0e6 * (logic_top.n_integer + logic_top.n_fraction / 65536.0);
        level = (force_level == 2'b01) ? 0.4 : (force_level == 2'b10) ? 0.5 : 0.6;
        return 4.6e9 * (1.035 ** (63 - band)) * (1.0 + 0.12 * (0.6 - level) / 0.2);
    endfunction

    // place each divider edge modulus oscillator periods after the last
    real edge_time;
    initial begin
        clk_div = 1'b0;
        wait (rst_n === 1'b0);
        wait (rst_n === 1'b1);
        edge_time = $realtime;
        forever begin
            edge_time = edge_time + (16 + p) * 1.0e12 / frequency();
            #(edge_time - $realtime) clk_div = 1'b1;
            #(1.0e12 / frequency() * 8) clk_div = 1'b0;
        end
    end

    jt_logic #(.PRESET(PRESET)) logic_top (
        .clk_ref     (clk_ref),
        .clk_div     (clk_div),
        .clk_smp     (1'b0),
        .bb          (1'b0),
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

endmodule
