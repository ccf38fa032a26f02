// ----------------------------------------------------------------------------
// array_tb.v  Gate-level test of array8x8 on su_testdie
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module array_tb;

    // cell map, written next to the netlist by the test
    `include "array_cells.vh"

    localparam        CELLS   = 64;
    localparam        DETAILS = 16;               // mismatch lines printed per case
    localparam [63:0] PATTERN = 64'hC5A3_0F96_3B5E_81D4;

    reg        ring_enable = 1'b0;
    reg  [5:0] address     = 6'd0;
    reg        data        = 1'b0;
    reg        write       = 1'b0;
    reg        clock       = 1'b1;
    reg        reset_b     = 1'b1;
    reg        sce         = 1'b0;
    reg        scan_enable = 1'b1;
    reg        scan_clock  = 1'b0;
    reg        scan_in     = 1'b0;
    wire       ring_out;
    wire       chain_out;
    wire       scan_out;

    su_testdie die (
        .ring_enable    (ring_enable),
        .ring_select0   (address[0]),
        .ring_select1   (address[1]),
        .ring_select2   (address[2]),
        .ring_select3   (address[3]),
        .chain_in       (1'b0),
        .chain_phase1   (1'b0),
        .chain_phase2   (1'b0),
        .array_address4 (address[4]),
        .array_address5 (address[5]),
        .array_data     (data),
        .array_write    (write),
        .array_clock    (clock),
        .array_reset_b  (reset_b),
        .array_sce      (sce),
        .scan_enable    (scan_enable),
        .scan_clock     (scan_clock),
        .scan_in        (scan_in),
        .ring_out       (ring_out),
        .chain_out      (chain_out),
        .scan_out       (scan_out)
    );

    integer    errors;
    integer    failed;
    integer    mismatches;
    integer    index;
    integer    target;
    integer    kind;
    reg [63:0] checkerboard;
    reg [63:0] expected;
    reg [63:0] read_back;

    function [8*12-1:0] cell_type(input integer where);
        begin
            if (SU_DLXTP_1_CELLS[where])
                cell_type = "su_dlxtp_1";
            else if (SU_DLXTN_1_CELLS[where])
                cell_type = "su_dlxtn_1";
            else if (SU_DLRTP_1_CELLS[where])
                cell_type = "su_dlrtp_1";
            else if (SU_DLCLKP_1_CELLS[where])
                cell_type = "su_dlclkp_1";
            else if (SU_DLCLKP_2_CELLS[where])
                cell_type = "su_dlclkp_2";
            else if (SU_SDLCLKP_1_CELLS[where])
                cell_type = "su_sdlclkp_1";
            else
                cell_type = "unmapped";
        end
    endfunction

    // ------------------------------------------------------------------------
    // array access
    // ------------------------------------------------------------------------

    // One array_clock period of 100 ns. The address and data change 20 ns
    // into the high half, and the strobe falls 10 ns after the clock rises.
    task write_cell(input integer where, input value);
        begin
            address = where;
            data    = value;
            #10 write = 1'b1;
            #20 clock = 1'b0;
            #50 clock = 1'b1;
            #10 write = 1'b0;
            #10;
        end
    endtask

    task write_all(input [63:0] values);
        integer where;
        begin
            for (where = 0; where < CELLS; where = where + 1)
                write_cell(where, values[where]);
        end
    endtask

    // ------------------------------------------------------------------------
    // scan access
    // ------------------------------------------------------------------------

    // one scan_clock period, inputs set in the low half before the edge
    task scan_edge;
        begin
            #50 scan_clock = 1'b1;
            #50 scan_clock = 1'b0;
        end
    endtask

    task capture;
        begin
            scan_enable = 1'b0;
            scan_edge;
            scan_enable = 1'b1;
        end
    endtask

    task scan_read(output [63:0] bits);
        integer where;
        begin
            scan_in = 1'b0;
            for (where = 0; where < CELLS; where = where + 1) begin
                bits[where] = scan_out;
                scan_edge;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // comparison
    // ------------------------------------------------------------------------

    task compare(input [63:0] got, input [63:0] wanted, input [8*16-1:0] label);
        integer where;
        begin
            if (got !== wanted) begin
                failed = failed + 1;
                errors = errors + 1;
            end
            for (where = 0; where < CELLS; where = where + 1)
                if (got[where] !== wanted[where]) begin
                    if (mismatches < DETAILS)
                        $display("  %0s: cell %0d (row %0d, column %0d, %0s) reads %b, not %b",
                                 label, where, where / 8, where % 8, cell_type(where),
                                 got[where], wanted[where]);
                    mismatches = mismatches + 1;
                end
        end
    endtask

    task start_case;
        begin
            failed     = 0;
            mismatches = 0;
        end
    endtask

    task finish_case(input [8*16-1:0] name, input integer checks);
        begin
            if (mismatches > DETAILS)
                $display("  %0s: %0d more mismatches not listed", name, mismatches - DETAILS);
            if (failed == 0)
                $display("PASS %0s", name);
            else
                $display("FAIL %0s: %0d of %0d read-outs differ", name, failed, checks);
        end
    endtask

    // ------------------------------------------------------------------------
    // cases
    // ------------------------------------------------------------------------

    initial begin
        errors = 0;
        for (index = 0; index < CELLS; index = index + 1)
            checkerboard[index] = (index / 8 + index % 8) % 2;

        // scan chain alone
        start_case;
        for (index = 0; index < CELLS; index = index + 1) begin
            scan_in = PATTERN[index];
            scan_edge;
        end
        for (index = 0; index < CELLS; index = index + 1) begin
            read_back[index] = scan_out;
            scan_in = ~PATTERN[index];
            scan_edge;
        end
        if (read_back !== PATTERN) begin
            $display("  scan: read %h after %h", read_back, PATTERN);
            failed = failed + 1;
            errors = errors + 1;
        end
        for (index = 0; index < CELLS; index = index + 1) begin
            read_back[index] = scan_out;
            scan_in = 1'b0;
            scan_edge;
        end
        if (read_back !== ~PATTERN) begin
            $display("  scan: read %h after %h", read_back, ~PATTERN);
            failed = failed + 1;
            errors = errors + 1;
        end
        finish_case("scan", 2);

        // checkerboard and its inverse
        start_case;
        write_all(checkerboard);
        capture;
        scan_read(read_back);
        compare(read_back, checkerboard, "checkerboard");
        finish_case("checkerboard", 1);

        start_case;
        write_all(~checkerboard);
        capture;
        scan_read(read_back);
        compare(read_back, ~checkerboard, "inverse");
        finish_case("inverse", 1);

        // walking one
        start_case;
        for (target = 0; target < CELLS; target = target + 1) begin
            expected = 64'd1 << target;
            write_all(expected);
            capture;
            scan_read(read_back);
            compare(read_back, expected, "walking");
        end
        finish_case("walking", CELLS);

        // one clock gate of each type rewritten over the checkerboard
        start_case;
        for (kind = 0; kind < 3; kind = kind + 1) begin
            // lowest address of the type
            target = -1;
            for (index = CELLS - 1; index >= 0; index = index - 1)
                if ((kind == 0 && SU_DLCLKP_1_CELLS[index]) ||
                    (kind == 1 && SU_DLCLKP_2_CELLS[index]) ||
                    (kind == 2 && SU_SDLCLKP_1_CELLS[index]))
                    target = index;
            expected = checkerboard ^ (64'd1 << target);
            write_all(checkerboard);
            write_cell(target, expected[target]);
            capture;
            scan_read(read_back);
            compare(read_back, expected, "rewrite");
        end
        finish_case("rewrite", 3);

        // reset with the clock high and the strobe off
        start_case;
        write_all({CELLS{1'b1}});
        #50 reset_b = 1'b0;
        #50 reset_b = 1'b1;
        #50;
        capture;
        scan_read(read_back);
        compare(read_back, ~SU_DLRTP_1_CELLS, "reset");
        finish_case("reset", 1);

        // zeros written with SCE high
        start_case;
        sce = 1'b1;
        write_all({CELLS{1'b0}});
        capture;
        scan_read(read_back);
        compare(read_back, SU_SDLCLKP_1_CELLS, "sce");
        sce = 1'b0;
        finish_case("sce", 1);

        $display("DONE %0d errors", errors);
        $finish;
    end

endmodule
