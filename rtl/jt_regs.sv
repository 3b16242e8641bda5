// jabtick register block

module jt_regs #(
    parameter int   N_INTEGER  = 25,
    parameter int   N_FRACTION = 52429,
    parameter logic PRESET     = 1'b0,
    parameter int   BAND       = 32,
    parameter int   TRIM       = 3,
    parameter int   GAIN       = 52 * 1024,
    parameter int   OS         = 8,
    parameter int   MU_SHIFT   = 10
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        we,
    output logic [31:0] rdata,
    output logic [4:0]  n_integer,
    output logic [15:0] n_fraction,
    output logic        goal_write,
    output logic        preset,
    output logic        preset_write,
    output logic [5:0]  preset_band,
    output logic [2:0]  preset_trim,
    output logic [16:0] preset_gain,
    output logic [3:0]  preset_os,
    output logic [3:0]  mu_shift,
    output logic        monitor_start,
    output logic        swap,
    output logic [23:0] total,
    input  logic        lock,
    input  logic        loss,
    input  logic        cal_fail,
    input  logic        search_fail,
    input  logic        search_done,
    input  logic [5:0]  band,
    input  logic [2:0]  trim,
    input  logic [16:0] gain,
    input  logic        monitor_done,
    input  logic [23:0] count00,
    input  logic [23:0] count01,
    input  logic [23:0] count10,
    input  logic [23:0] count11
);

    localparam logic [3:0] NF_REGISTER        = 4'h0;
    localparam logic [3:0] CONTROL_REGISTER   = 4'h1;
    localparam logic [3:0] PRESET_REGISTER    = 4'h2;
    localparam logic [3:0] GAIN_REGISTER      = 4'h3;
    localparam logic [3:0] STATUS_REGISTER    = 4'h4;
    localparam logic [3:0] CHOSEN_REGISTER    = 4'h5;
    localparam logic [3:0] GAIN_USED_REGISTER = 4'h6;
    localparam logic [3:0] MONITOR_REGISTER   = 4'h7;
    localparam logic [3:0] TOTAL_REGISTER     = 4'h8;
    localparam logic [3:0] COUNT00_REGISTER   = 4'h9;
    localparam logic [3:0] COUNT01_REGISTER   = 4'hA;
    localparam logic [3:0] COUNT10_REGISTER   = 4'hB;
    localparam logic [3:0] COUNT11_REGISTER   = 4'hC;

    // keep loss of lock until it is cleared
    logic loss_seen;

    // write the registers
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            n_integer    <= 5'(N_INTEGER);
            n_fraction   <= 16'(N_FRACTION);
            preset       <= PRESET;
            preset_band  <= 6'(BAND);
            preset_trim  <= 3'(TRIM);
            preset_gain  <= 17'(GAIN);
            preset_os    <= 4'(OS);
            mu_shift      <= 4'(MU_SHIFT);
            swap          <= 1'b0;
            total         <= 24'd0;
            goal_write    <= 1'b0;
            preset_write  <= 1'b0;
            monitor_start <= 1'b0;
            loss_seen     <= 1'b0;
        end else begin
            goal_write    <= we && addr == NF_REGISTER;
            preset_write  <= we && (addr == PRESET_REGISTER || addr == GAIN_REGISTER);
            monitor_start <= we && addr == MONITOR_REGISTER && wdata[0];

            if (loss)
                loss_seen <= 1'b1;
            else if (we && addr == STATUS_REGISTER && wdata[1])
                loss_seen <= 1'b0;

            if (we)
                case (addr)
                    NF_REGISTER: begin
                        n_integer  <= wdata[20:16];
                        n_fraction <= wdata[15:0];
                    end
                    CONTROL_REGISTER: begin
                        preset <= wdata[0];

                        // hold mu_shift within 8 to 12
                        if (wdata[7:4] < 4'd8)
                            mu_shift <= 4'd8;
                        else if (wdata[7:4] > 4'd12)
                            mu_shift <= 4'd12;
                        else
                            mu_shift <= wdata[7:4];
                    end
                    PRESET_REGISTER: begin
                        preset_band <= wdata[5:0];
                        preset_trim <= wdata[10:8];
                        preset_os   <= wdata[19:16];
                    end
                    GAIN_REGISTER:
                        preset_gain <= wdata[16:0];
                    MONITOR_REGISTER:
                        swap <= wdata[1];
                    TOTAL_REGISTER:
                        total <= wdata[23:0];
                    default: ;
                endcase
        end
    end

    // read one cycle after the address
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            rdata <= 32'd0;
        else
            case (addr)
                NF_REGISTER:        rdata <= {11'd0, n_integer, n_fraction};
                CONTROL_REGISTER:   rdata <= {24'd0, mu_shift, 3'd0, preset};
                PRESET_REGISTER:    rdata <= {12'd0, preset_os, 5'd0, preset_trim, 2'd0, preset_band};
                GAIN_REGISTER:      rdata <= {15'd0, preset_gain};
                STATUS_REGISTER:    rdata <= {27'd0, search_done, search_fail, cal_fail, loss_seen, lock};
                CHOSEN_REGISTER:    rdata <= {21'd0, trim, 2'd0, band};
                GAIN_USED_REGISTER: rdata <= {15'd0, gain};
                MONITOR_REGISTER:   rdata <= {23'd0, monitor_done, 6'd0, swap, 1'b0};
                TOTAL_REGISTER:     rdata <= {8'd0, total};
                COUNT00_REGISTER:   rdata <= {8'd0, count00};
                COUNT01_REGISTER:   rdata <= {8'd0, count01};
                COUNT10_REGISTER:   rdata <= {8'd0, count10};
                COUNT11_REGISTER:   rdata <= {8'd0, count11};
                default:            rdata <= 32'd0;
            endcase
    end

endmodule
