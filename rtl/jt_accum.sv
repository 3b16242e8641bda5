// jabtick fractional accumulator

module jt_accum #(
    parameter logic [3:0]  RESET_P    = 4'd9,
    parameter logic [16:0] RESET_GAIN = 17'd0
) (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic [4:0]  n_integer,
    input  logic [15:0] n_fraction,
    input  logic [16:0] gain,
    input  logic        hold,
    input  logic        count_mode,
    output logic [3:0]  p,
    output logic [6:0]  code,
    output logic [15:0] acc,
    output logic        carry,
    output logic        step
);

    // advance the accumulator
    logic [16:0] sum;
    assign sum = {1'b0, acc} + {1'b0, n_fraction};

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            acc   <= 16'd0;
            carry <= 1'b0;
            step  <= 1'b0;
        end else if (hold) begin
            carry <= 1'b0;
            step  <= 1'b0;
        end else begin
            acc   <= sum[15:0];
            carry <= sum[16];
            step  <= 1'b1;
        end
    end

    // set the modulus of the period that ends on the next edge
    logic [3:0] modulus_low;
    assign modulus_low = 4'(n_integer - 5'd16) + {3'd0, sum[16] & ~hold};

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            p <= RESET_P;
        else if (count_mode)
            p <= 4'd0;
        else
            p <= modulus_low;
    end

    // Round gain x (1 - acc) to 4 fractional bits from the accumulator's next value and register it on
    // the rising edge, so that the multiply gets a whole period. The code then uses the gain from before
    // the edge, one divider cycle older than the accumulator.
    logic [15:0] acc_next;
    logic [16:0] remainder;
    logic [33:0] product;
    logic [11:0] target;
    assign acc_next  = hold ? acc : sum[15:0];
    assign remainder = 17'h10000 - {1'b0, acc_next};
    assign product   = gain * remainder;

    // reset to the target of acc = 0 at the reset gain
    localparam logic [11:0] RESET_TARGET = 12'((34'(RESET_GAIN) * 34'h10000 + 34'd2097152) >> 22);

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            target <= RESET_TARGET;
        else
            target <= 12'((product + 34'd2097152) >> 22);
    end

    // Take the dither from 4 bits of a 17-bit maximal LFSR stepped four times a cycle,
    // because a 4-bit LFSR skips one value and is not uniform.
    logic [16:0] lfsr;
    logic [16:0] lfsr_next;
    assign lfsr_next = {lfsr[12:0], lfsr[16] ^ lfsr[13], lfsr[15] ^ lfsr[12],
                        lfsr[14] ^ lfsr[11], lfsr[13] ^ lfsr[10]};

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            lfsr <= 17'h1ACE1;
        else
            lfsr <= lfsr_next;
    end

    // Add the dither, truncate and clip after the registers. The code settles within 1000 ps of the
    // rising edge, and jt_codereg passes it to the DTC on the falling edge of ref_d, while the reference
    // is low inside the DTC.
    logic [8:0] whole;
    assign whole = 9'(({1'b0, target} + {9'd0, lfsr[3:0]}) >> 4);
    assign code  = (whole > 9'd127) ? 7'd127 : whole[6:0];

endmodule
