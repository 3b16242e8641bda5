// jabtick loop logic for d_cosim
//
// vlnggen orders the ports of the top by itself, so the logic is joined to
// ngspice through one input vector and one output vector. d_cosim maps the
// first net of each bracket list to the most significant bit.
//
// | Vector  | Bit   | Net       | Vector  | Bit   | Net           |
// |---------|-------|-----------|---------|-------|---------------|
// | inputs  | 3     | clk_ref   | outputs | 30:27 | p3 .. p0      |
// | inputs  | 2     | clk_div   | outputs | 26:20 | c6 .. c0      |
// | inputs  | 1     | bb        | outputs | 19:14 | band5 .. band0|
// | inputs  | 0     | rst_n     | outputs | 13:7  | t7 .. t1      |
// |         |       |           | outputs | 6     | en            |
// |         |       |           | outputs | 5:4   | force1 force0 |
// |         |       |           | outputs | 3:0   | os3 .. os0    |

module jt_loop_cosim #(
    parameter int BAND     = 32,
    parameter int TRIM     = 3,
    parameter int GAIN     = 52 * 1024,
    parameter int OS       = 8,
    parameter int N        = 25,
    parameter int FRACTION = 52429
) (
    input  logic [3:0]  inputs,
    output logic [30:0] outputs
);

    logic [3:0] p;
    logic [6:0] code;
    logic [5:0] band;
    logic [7:1] t;
    logic       en;
    logic [1:0] force_level;
    logic [3:0] os;

    logic [31:0] rdata;
    logic        lock;
    logic        cal_fail;
    logic        search_fail;
    logic        swap;

    // Start in preset mode with the bus idle. The loop bench's reference has no edge before
    // the loop starts, so the presets act as straps. The monitor's inputs are held low and
    // swap is left open, so the two vectors stay as they are.
    jt_logic #(
        .PRESET(1'b1), .BAND(BAND), .TRIM(TRIM), .GAIN(GAIN), .OS(OS), .N(N), .FRACTION(FRACTION)
    ) logic_top (
        .clk_ref     (inputs[3]),
        .clk_div     (inputs[2]),
        .clk_smp     (1'b0),
        .bb          (inputs[1]),
        .sample_x    (1'b0),
        .sample_y    (1'b0),
        .rst_n       (inputs[0]),
        .addr        (4'd0),
        .wdata       (32'd0),
        .we          (1'b0),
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
        .swap        (swap)
    );

    assign outputs = {p, code, band, t, en, force_level, os};

    logic unused;
    assign unused = ^{rdata, lock, cal_fail, search_fail, swap};

endmodule
