// jabtick DTC gain LMS and detector offset servo

module jt_lms #(
    parameter logic [16:0] RESET_GAIN = 17'd0,
    parameter logic [3:0]  RESET_OS   = 4'd8
) (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        bb,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] acc,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [4:0]  n_integer,
    input  logic [15:0] n_fraction,
    input  logic [3:0]  mu_shift,
    input  logic [16:0] preset_gain,
    input  logic [3:0]  preset_os,
    input  logic        load,
    input  logic        run,
    input  logic        restart,
    output logic [16:0] gain,
    output logic [3:0]  os,
    output logic        cal_fail,
    output logic [15:0] fraction_used,
    output logic [1:0]  phase
);

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] SERVO = 2'd1;
    localparam logic [1:0] TRAIN = 2'd2;
    localparam logic [1:0] RUN   = 2'd3;

    localparam logic [28:0] GAIN_MAX = 29'h1FFF_FFFF;
    localparam logic [11:0] OS_MAX   = 12'hFFF;

    logic [28:0] gain_acc;
    logic [11:0] os_acc;
    logic [15:0] cycles;
    logic [15:0] saturated;
    logic [20:0] word_seen;
    logic        word_changed;

    // register the detector and the judged sign on the falling edge
    logic bb_r;
    logic sign_code;
    logic sign_judged;

    always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            bb_r        <= 1'b0;
            sign_code   <= 1'b0;
            sign_judged <= 1'b0;
        end else begin
            bb_r        <= bb;
            sign_code   <= acc[15];
            sign_judged <= sign_code;
        end
    end

    // choose the word in use
    logic [15:0] training_word;
    logic        requested_held;
    logic        used_held;

    // Hold the gain within 4096 words of an integer, where the loop tracks out most of each wrap's
    // step before the detector sees it. At 1024 words the LMS drifted 0.65 LSB the wrong way at ss.
    assign training_word  = n_fraction[15] ? 16'd61440 : 16'd4096;
    assign requested_held = (n_fraction < 16'd4096) || (n_fraction > 16'd61440);
    assign fraction_used  = (phase == TRAIN && requested_held) ? training_word : n_fraction;
    assign used_held      = (fraction_used < 16'd4096) || (fraction_used > 16'd61440);
    // Compare the whole of N.f, because a new integer alone changes the period that the gain must match.
    assign word_changed   = ({n_integer, n_fraction} != word_seen);

    // subtract the running mean of bb
    // The mean register needs 21 bits, because with bb always high it settles at 2^20.
    logic [20:0] mean_acc;
    logic [10:0] mean;
    logic signed [11:0] error;

    assign mean  = mean_acc[20:10];
    assign error = $signed({1'b0, bb_r, 10'd0}) - $signed({1'b0, mean});

    // scale the update by mu
    logic [3:0]  mu;
    logic signed [11:0] signed_error;
    logic signed [18:0] update;
    logic signed [30:0] gain_sum;

    // Train at 2^-6 for the first half and at 2^-8 for the second, whatever mu_shift holds, because
    // one oscillator period is up to 99 LSB at the fast corner and 2^16 cycles at 2^-8 fall short.
    assign mu           = (phase == TRAIN) ? (cycles < 16'd32768 ? 4'd6 : 4'd8)
                        : (mu_shift < 4'd8) ? 4'd8 : (mu_shift > 4'd12) ? 4'd12 : mu_shift;
    assign signed_error = sign_judged ? error : -error;
    assign update       = {{7{signed_error[11]}}, signed_error} <<< (4'd12 - mu);
    assign gain_sum     = $signed({2'b00, gain_acc}) + {{12{update[18]}}, update};

    // step the offset servo
    logic signed [13:0] os_sum;
    assign os_sum = $signed({2'b00, os_acc}) + (bb_r ? -14'sd1 : 14'sd1);

    // read out the state
    assign gain = gain_acc[28:12];
    assign os   = os_acc[11:8];

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            mean_acc  <= 21'd1 << 19;
            gain_acc  <= {RESET_GAIN, 12'd0};
            os_acc    <= {RESET_OS, 8'd128};
            phase     <= IDLE;
            cycles    <= 16'd0;
            saturated <= 16'd0;
            cal_fail  <= 1'b0;
            word_seen <= 21'd0;
        end else begin
            mean_acc  <= mean_acc + {10'd0, bb_r, 10'd0} - {10'd0, mean_acc[20:10]};
            word_seen <= {n_integer, n_fraction};

            // count the cycles at the top of the range
            if (load || restart) begin
                saturated <= 16'd0;
                cal_fail  <= 1'b0;
            end else if (gain[16:10] == 7'd127) begin
                if (saturated == 16'hFFFF)
                    cal_fail <= 1'b1;
                else
                    saturated <= saturated + 16'd1;
            end else begin
                saturated <= 16'd0;
            end

            // step the phases
            if (!run) begin
                phase  <= IDLE;
                cycles <= 16'd0;
            end else if (load || restart) begin
                phase  <= SERVO;
                cycles <= 16'd0;
            end else begin
                case (phase)
                    IDLE: begin
                        phase  <= SERVO;
                        cycles <= 16'd0;
                    end
                    SERVO: begin
                        if (cycles == 16'd4095) begin
                            phase  <= TRAIN;
                            cycles <= 16'd0;
                        end else begin
                            cycles <= cycles + 16'd1;
                        end
                    end
                    TRAIN: begin
                        if (word_changed) begin
                            phase  <= TRAIN;
                            cycles <= 16'd0;
                        end else if (cycles == 16'hFFFF) begin
                            phase  <= RUN;
                            cycles <= 16'd0;
                        end else begin
                            cycles <= cycles + 16'd1;
                        end
                    end
                    default: begin
                        if (word_changed) begin
                            phase  <= TRAIN;
                            cycles <= 16'd0;
                        end
                    end
                endcase
            end

            // load the presets, or servo the offset, or train the gain
            if (load) begin
                gain_acc <= {preset_gain, 12'd0};
                os_acc   <= {preset_os, 8'd128};
            end else if (run && !restart) begin
                if (phase != IDLE)
                    os_acc <= os_sum < 0 ? 12'd0 : os_sum > $signed({2'b00, OS_MAX}) ? OS_MAX : os_sum[11:0];
                if ((phase == TRAIN || phase == RUN) && !used_held)
                    gain_acc <= gain_sum < 0 ? 29'd0
                              : gain_sum > $signed({2'b00, GAIN_MAX}) ? GAIN_MAX : gain_sum[28:0];
            end
        end
    end

endmodule
