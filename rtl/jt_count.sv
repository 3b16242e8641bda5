// jabtick monitor event counters

module jt_count (
    input  logic        clk_ref,
    input  logic        clk_smp,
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

    // number the runs
    logic [2:0] start_count;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            start_count <= 3'd0;
        else if (start)
            start_count <= start_count + 3'd1;
    end

    // Carry the run number with the total, so that a run starts only with its own total.
    // Starts that cross together count as one, and 3 bits outlast the round trip.
    logic [2:0]  start_smp;
    logic [23:0] total_smp;
    logic        control_received;

    jt_handshake #(.WIDTH(27)) control_crossing (
        .clk_source      (clk_ref),
        .clk_destination (clk_smp),
        .rst_n           (rst_n),
        .data            ({start_count, total}),
        .held            ({start_smp, total_smp}),
        .received        (control_received)
    );

    // Register the pair once before it is decoded. A sampler that resolves late would
    // otherwise enable two counters or none, and the counts would no longer sum to the total.
    logic [1:0] pair;

    always_ff @(posedge clk_smp or negedge rst_n) begin
        if (!rst_n)
            pair <= 2'b00;
        else
            pair <= {sample_x, sample_y};
    end

    // count the pairs
    logic [3:0][23:0] counts;
    logic [2:0]       run;
    logic [23:0]      remaining;
    logic             finished;

    always_ff @(posedge clk_smp or negedge rst_n) begin
        if (!rst_n) begin
            counts    <= '0;
            run       <= 3'd0;
            remaining <= 24'd0;
            finished  <= 1'b0;
        end else if (start_smp != run) begin
            counts    <= '0;
            run       <= start_smp;
            remaining <= total_smp;
            finished  <= total_smp == 24'd0;
        end else if (remaining != 24'd0) begin
            counts[pair] <= counts[pair] + 24'd1;
            remaining    <= remaining - 24'd1;
            finished     <= remaining == 24'd1;
        end
    end

    // carry the end of the run back
    logic [2:0] run_ref;
    logic       finished_ref;
    logic       status_received;

    jt_handshake #(.WIDTH(4)) status_crossing (
        .clk_source      (clk_smp),
        .clk_destination (clk_ref),
        .rst_n           (rst_n),
        .data            ({run, finished}),
        .held            ({run_ref, finished_ref}),
        .received        (status_received)
    );

    // Pass the counts only while done holds. They are static then, so the path from the
    // counters to the register read needs no synchronizer, and a running count never reaches it.
    assign done = finished_ref && run_ref == start_count;

    assign count00 = done ? counts[0] : 24'd0;
    assign count01 = done ? counts[1] : 24'd0;
    assign count10 = done ? counts[2] : 24'd0;
    assign count11 = done ? counts[3] : 24'd0;

    logic unused;
    assign unused = ^{control_received, status_received};

endmodule
