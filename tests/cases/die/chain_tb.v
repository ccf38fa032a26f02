// ----------------------------------------------------------------------------
// chain_tb.v  Gate-level test of chain64 on su_testdie
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module chain_tb;

    reg        ring_enable = 1'b0;
    reg  [3:0] select      = 4'd0;
    reg        chain_in    = 1'b0;
    reg        phase1      = 1'b0;
    reg        phase2      = 1'b0;
    wire       ring_out;
    wire       chain_out;

    su_testdie die (
        .ring_enable    (ring_enable),
        .ring_select0   (select[0]),
        .ring_select1   (select[1]),
        .ring_select2   (select[2]),
        .ring_select3   (select[3]),
        .chain_in       (chain_in),
        .chain_phase1   (phase1),
        .chain_phase2   (phase2),
        // array8x8 idle
        .array_address4 (1'b0),
        .array_address5 (1'b0),
        .array_data     (1'b0),
        .array_write    (1'b0),
        .array_clock    (1'b0),
        .array_reset_b  (1'b0),
        .array_sce      (1'b0),
        .scan_enable    (1'b0),
        .scan_clock     (1'b0),
        .scan_in        (1'b0),
        .ring_out       (ring_out),
        .chain_out      (chain_out),
        .scan_out       ()
    );

    localparam [31:0] PATTERN = 32'hC5A3_0F96;

    integer    bit_index;
    integer    errors;
    integer    edges;
    real       first_edge;
    real       last_edge;
    integer    out_edges;
    real       out_first;
    real       out_last;
    real       loop_period;
    reg [31:0] read_back;

    // one register step: the odd stages load, then the even stages
    task shift(input value);
        begin
            chain_in = value;
            #5 phase1 = 1'b1;
            #5 phase1 = 1'b0;
            #5 phase2 = 1'b1;
            #5 phase2 = 1'b0;
            #5;
        end
    endtask

    // chain_out toggles, counted for a while
    always @(chain_out) begin
        if ($realtime > 0) begin
            edges = edges + 1;
            if (edges == 1)
                first_edge = $realtime;
            last_edge = $realtime;
        end
    end

    // ring_out toggles, the loop divided by the counter
    always @(ring_out) begin
        if ($realtime > 0) begin
            out_edges = out_edges + 1;
            if (out_edges == 1)
                out_first = $realtime;
            out_last = $realtime;
        end
    end

    initial begin
        errors    = 0;
        edges     = 0;
        out_edges = 0;

        // shift: the pattern in, then its inverse in while the pattern comes out
        for (bit_index = 0; bit_index < 32; bit_index = bit_index + 1)
            shift(PATTERN[bit_index]);
        for (bit_index = 0; bit_index < 32; bit_index = bit_index + 1) begin
            read_back[bit_index] = chain_out;
            shift(~PATTERN[bit_index]);
        end
        if (read_back !== PATTERN) begin
            $display("FAIL shift: read %h after %h", read_back, PATTERN);
            errors = errors + 1;
        end
        for (bit_index = 0; bit_index < 32; bit_index = bit_index + 1) begin
            read_back[bit_index] = chain_out;
            shift(1'b0);
        end
        if (read_back !== ~PATTERN) begin
            $display("FAIL shift: read %h after %h", read_back, ~PATTERN);
            errors = errors + 1;
        end
        if (errors == 0)
            $display("PASS shift");

        // delay: both phases high, an edge through all 64 stages
        phase1 = 1'b1;
        phase2 = 1'b1;
        #50 chain_in = 1'b1;
        #5 if (chain_out !== 1'b0) begin
            $display("FAIL delay: chain_out rose within 5 ns of chain_in");
            errors = errors + 1;
        end
        #45 if (chain_out !== 1'b1) begin
            $display("FAIL delay: chain_out is %b 50 ns after chain_in rose", chain_out);
            errors = errors + 1;
        end
        chain_in = 1'b0;
        #50 if (chain_out !== 1'b0) begin
            $display("FAIL delay: chain_out is %b 50 ns after chain_in fell", chain_out);
            errors = errors + 1;
        end
        else
            $display("PASS delay");

        // loop: code 9 with ring_enable low holds the input low
        chain_in = 1'b1;
        select   = 4'd9;
        #50 if (chain_out !== 1'b0) begin
            $display("FAIL loop: chain_out is %b with the loop held off", chain_out);
            errors = errors + 1;
        end
        edges = 0;
        ring_enable = 1'b1;
        #400;
        if (edges < 10) begin
            $display("FAIL loop: chain_out toggled %0d times in 400 ns", edges);
            errors = errors + 1;
        end
        else begin
            loop_period = 2.0 * (last_edge - first_edge) / (edges - 1);
            $display("PASS loop: %0d toggles, period %0.3f ns", edges, loop_period);
        end

        // the divided loop at ring_out, over at least two of its periods;
        // the counter has no reset, so its latches are set to 0 here
        die.chain64_div1_master.IQ = 1'b0;  die.chain64_div1_slave.IQ = 1'b0;
        die.chain64_div2_master.IQ = 1'b0;  die.chain64_div2_slave.IQ = 1'b0;
        die.chain64_div3_master.IQ = 1'b0;  die.chain64_div3_slave.IQ = 1'b0;
        die.chain64_div4_master.IQ = 1'b0;  die.chain64_div4_slave.IQ = 1'b0;
        die.chain64_div5_master.IQ = 1'b0;  die.chain64_div5_slave.IQ = 1'b0;
        die.chain64_div6_master.IQ = 1'b0;  die.chain64_div6_slave.IQ = 1'b0;
        die.chain64_div7_master.IQ = 1'b0;  die.chain64_div7_slave.IQ = 1'b0;
        die.chain64_div8_master.IQ = 1'b0;  die.chain64_div8_slave.IQ = 1'b0;
        #(2.0 * loop_period);
        out_edges = 0;
        #(600.0 * loop_period);
        if (out_edges < 4) begin
            $display("FAIL divided: ring_out toggled %0d times", out_edges);
            errors = errors + 1;
        end
        else
            $display("PASS divided: ring_out period over the loop's %0.2f",
                     2.0 * (out_last - out_first) / (out_edges - 1) / loop_period);
        $display("DONE %0d errors", errors);
        $finish;
    end

endmodule
