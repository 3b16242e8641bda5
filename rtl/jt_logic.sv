// jabtick logic top

module jt_logic #(
    parameter int   K          = 823,
    parameter logic PRESET     = 1'b0,
    parameter int   BAND       = 32,
    parameter int   TRIM       = 3,
    parameter int   GAIN       = 52 * 1024,
    parameter int   OS         = 8,
    parameter int   N          = 25,
    parameter int   FRACTION   = 52429,
    parameter int   MU_SHIFT   = 10
) (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        clk_smp,
    input  logic        bb,
    input  logic        sample_x,
    input  logic        sample_y,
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
    output logic        swap
);

    // registers
    logic [4:0]  n_integer;
    logic [15:0] n_fraction;
    logic        goal_write;
    logic        preset;
    logic        preset_write;
    logic [5:0]  preset_band;
    logic [2:0]  preset_trim;
    logic [16:0] preset_gain;
    logic [3:0]  preset_os;
    logic [3:0]  mu_shift;
    logic        loss;
    logic        search_done;
    logic [2:0]  trim;
    logic [16:0] gain_ref;
    logic        cal_fail_ref;
    logic        monitor_start;
    logic        monitor_done;
    logic [23:0] total;
    logic [23:0] count00;
    logic [23:0] count01;
    logic [23:0] count10;
    logic [23:0] count11;

    jt_regs #(
        .N_INTEGER(N), .N_FRACTION(FRACTION), .PRESET(PRESET), .BAND(BAND), .TRIM(TRIM),
        .GAIN(GAIN), .OS(OS), .MU_SHIFT(MU_SHIFT)
    ) regs (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .addr         (addr),
        .wdata        (wdata),
        .we           (we),
        .rdata        (rdata),
        .n_integer    (n_integer),
        .n_fraction   (n_fraction),
        .goal_write   (goal_write),
        .preset       (preset),
        .preset_write (preset_write),
        .preset_band  (preset_band),
        .preset_trim  (preset_trim),
        .preset_gain  (preset_gain),
        .preset_os    (preset_os),
        .mu_shift     (mu_shift),
        .monitor_start (monitor_start),
        .swap         (swap),
        .total        (total),
        .lock         (lock),
        .loss         (loss),
        .cal_fail     (cal_fail_ref),
        .search_fail  (search_fail),
        .search_done  (search_done),
        .band         (band),
        .trim         (trim),
        .gain         (gain_ref),
        .monitor_done (monitor_done),
        .count00      (count00),
        .count01      (count01),
        .count10      (count10),
        .count11      (count11)
    );

    // monitor counters
    jt_count counters (
        .clk_ref  (clk_ref),
        .clk_smp  (clk_smp),
        .rst_n    (rst_n),
        .start    (monitor_start),
        .total    (total),
        .sample_x (sample_x),
        .sample_y (sample_y),
        .done     (monitor_done),
        .count00  (count00),
        .count01  (count01),
        .count10  (count10),
        .count11  (count11)
    );

    // sequencer
    logic count_mode;
    logic lock_enable;
    logic lms_run;

    jt_seq #(.K(K), .PRESET(PRESET)) seq (
        .clk_ref      (clk_ref),
        .clk_div      (clk_div),
        .rst_n        (rst_n),
        .goal         ({n_integer, n_fraction[15:12]}),
        .goal_write   (goal_write),
        .preset       (preset),
        .preset_write (preset_write),
        .preset_band  (preset_band),
        .preset_trim  (preset_trim),
        .lock         (lock),
        .loss         (loss),
        .band         (band),
        .trim         (trim),
        .en           (en),
        .force_level  (force_level),
        .count_mode   (count_mode),
        .lock_enable  (lock_enable),
        .lms_run      (lms_run),
        .search_done  (search_done),
        .search_fail  (search_fail)
    );

    always_comb
        for (int leg = 1; leg <= 7; leg++)
            t[leg] = (trim >= 3'(leg));

    logic [9:0] lock_count;
    logic [9:0] window_count;

    jt_lockdet lockdet (
        .clk_ref      (clk_ref),
        .clk_div      (clk_div),
        .rst_n        (rst_n),
        .clear        (!lock_enable),
        .lock         (lock),
        .loss         (loss),
        .div_count    (lock_count),
        .window_count (window_count)
    );

    // Count every new preset in preset mode, and carry the count with the presets, so that
    // the LMS loads them only after they have crossed. A 1-bit toggle would lose two writes
    // that cross together, and 3 bits outlast the handshake's round trip.
    logic       preset_before;
    logic [2:0] load_count;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            preset_before <= PRESET;
            load_count    <= 3'd0;
        end else begin
            preset_before <= preset;
            if (preset && (preset_write || !preset_before))
                load_count <= load_count + 3'd1;
        end
    end

    // carry the words into the divider clock
    localparam logic [48:0] SETTINGS_RESET = {3'd0, 4'(MU_SHIFT), 4'(OS), 17'(GAIN), 5'(N), 16'(FRACTION)};

    logic [48:0] settings;
    logic [2:0]  load_div;
    logic [2:0]  load_seen;
    logic [3:0]  mu_shift_div;
    logic [3:0]  preset_os_div;
    logic [16:0] preset_gain_div;
    logic [4:0]  n_integer_div;
    logic [15:0] n_fraction_div;
    logic        settings_received;

    jt_handshake #(.WIDTH(49), .RESET(SETTINGS_RESET)) settings_crossing (
        .clk_source      (clk_ref),
        .clk_destination (clk_div),
        .rst_n           (rst_n),
        .data            ({load_count, mu_shift, preset_os, preset_gain, n_integer, n_fraction}),
        .held            (settings),
        .received        (settings_received)
    );

    assign {load_div, mu_shift_div, preset_os_div, preset_gain_div, n_integer_div, n_fraction_div} = settings;

    // synchronize the sequencer's controls
    logic count_meta;
    logic count_div;
    logic run_meta;
    logic run_div;
    logic load;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            count_meta <= !PRESET;
            count_div  <= !PRESET;
            run_meta   <= 1'b0;
            run_div    <= 1'b0;
            load_seen  <= 3'd0;
        end else begin
            count_meta <= count_mode;
            count_div  <= count_meta;
            run_meta   <= lms_run;
            run_div    <= run_meta;
            load_seen  <= load_div;
        end
    end

    assign load = load_div != load_seen;

    // accumulator and LMS
    logic [15:0] acc;
    logic [16:0] gain;
    logic [15:0] fraction_used;
    logic        carry;
    logic        step;
    logic [1:0]  phase;

    jt_accum #(.RESET_P(4'(N - 16)), .RESET_GAIN(17'(GAIN))) accum (
        .clk_div    (clk_div),
        .rst_n      (rst_n),
        .n_integer  (n_integer_div),
        .n_fraction (fraction_used),
        .gain       (gain),
        .hold       (count_div),
        .count_mode (count_div),
        .p          (p),
        .code       (code),
        .acc        (acc),
        .carry      (carry),
        .step       (step)
    );

    jt_lms #(.RESET_GAIN(17'(GAIN)), .RESET_OS(4'(OS))) lms (
        .clk_div       (clk_div),
        .rst_n         (rst_n),
        .bb            (bb),
        .acc           (acc),
        .n_integer     (n_integer_div),
        .n_fraction    (n_fraction_div),
        .mu_shift      (mu_shift_div),
        .preset_gain   (preset_gain_div),
        .preset_os     (preset_os_div),
        .load          (load),
        .run           (run_div),
        .restart       (1'b0),
        .gain          (gain),
        .os            (os),
        .cal_fail      (cal_fail),
        .fraction_used (fraction_used),
        .phase         (phase)
    );

    // carry the gain and cal_fail back for the status registers
    logic status_received;

    jt_handshake #(.WIDTH(18), .RESET({1'b0, 17'(GAIN)})) status_crossing (
        .clk_source      (clk_div),
        .clk_destination (clk_ref),
        .rst_n           (rst_n),
        .data            ({cal_fail, gain}),
        .held            ({cal_fail_ref, gain_ref}),
        .received        (status_received)
    );

    logic unused;
    assign unused = ^{carry, step, phase, settings_received, status_received, lock_count, window_count};

endmodule
