// -----------------------------------------------------------------------------
// reset_test.sv   unknown outputs of the calibration logic after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_test;

    logic       clk, rst_n, start, cmp;
    logic [6:0] count;
    wire  [7:0] trim;
    wire        cal, pol, done;

    calibration logic_core (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .cmp   (cmp),
        .count (count),
        .trim  (trim),
        .cal   (cal),
        .pol   (pol),
        .done  (done)
    );

    // -------------------------------------------------------------------------
    // Output bits that are x or z
    // -------------------------------------------------------------------------

    int points  = 0;
    int unknown = 0;

    function automatic int unknown_bits();
        logic [10:0] outputs = {done, pol, cal, trim};
        int          found   = 0;
        for (int k = 0; k < 11; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) found++;
        return found;
    endfunction

    task automatic look(input string point);
        int found = unknown_bits();
        points++;
        unknown += found;
        if (found != 0)
            $display("UNKNOWN %s: %0d output bits (done pol cal trim %b %b %b %b)",
                     point, found, done, pol, cal, trim);
    endtask

    task automatic clock_cycles(input int cycles, input string point);
        for (int k = 0; k < cycles; k++) begin
            #24 clk = 1'b1;
            #1 look({point, $sformatf(", clk rise %0d", k + 1)});
            #24 clk = 1'b0;
            #1 look({point, $sformatf(", clk fall %0d", k + 1)});
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    // The outputs are unknown before the first reset and again after a
    // search on an unknown comparison. Those counts show that the test can
    // see an unknown at all, and are not part of the figure.
    int before_reset, before_second_reset;

    initial begin
        // power-up, every input unknown
        clk   = 1'bx;
        rst_n = 1'bx;
        start = 1'bx;
        cmp   = 1'bx;
        count = 7'bx;
        #5 before_reset = unknown_bits();
        #5 rst_n = 1'b0;
        #1 look("rst_n falls from x, every input x");
        clock_cycles(3, "in reset, clock running, other inputs x");

        // floating inputs
        start = 1'bz;
        cmp   = 1'bz;
        count = 7'bz;
        #1 look("in reset, start cmp count z");
        clock_cycles(2, "in reset, start cmp count z");

        // While idle the logic does not read cmp or count.
        start = 1'b0;
        cmp   = 1'bx;
        count = 7'bx;
        #10 rst_n = 1'b1;
        #1 look("rst_n rises, cmp and count x");
        clock_cycles(4, "idle, cmp and count x");

        // An unknown comparison fills the search registers with x.
        count = 7'd1;
        start = 1'b1;
        repeat (6) begin
            #25 clk = 1'b1;
            #25 clk = 1'b0;
        end
        before_second_reset = unknown_bits();

        // reset from that state, with every input unknown
        #10;
        clk   = 1'bx;
        start = 1'bx;
        cmp   = 1'bx;
        count = 7'bx;
        rst_n = 1'b0;
        #1 look("rst_n falls during a search with unknown registers, every input x");
        clk = 1'b0;
        clock_cycles(3, "in reset after that search, other inputs x");

        $display("unknown before reset: %0d, before the second reset: %0d", before_reset, before_second_reset);
        $display("reset_points = %0d", points);
        $display("unknown_outputs = %0d", unknown);
        $display("end");
        $finish;
    end

endmodule
