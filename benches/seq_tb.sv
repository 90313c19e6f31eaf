// -----------------------------------------------------------------------------
// seq_tb.sv  sequencer around the regulator model, good and bad parts
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// =============================================================================
// One part: model, sequencer and protocol checker
// =============================================================================

module seq_case #(
    parameter string      NAME   = "good",
    parameter logic [8:0] EXPECT = 9'b100_100_100,   // {pg uv ov} off, on, off again
    parameter int         WAIT   = 48,
    parameter int         RUNS   = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic test,
    output int   failures,
    output bit   done
);

    localparam bit PASS = (EXPECT == 9'b100_100_100);
    localparam int SYNC_CYCLES = 3;                  // two synchroniser stages, edge detector
    localparam int LIMIT = 4 * WAIT;                 // cycles to wait for any event

    logic pg, uv, ov, load_on, so, busy;

    guestrail_behav part (.en, .load_on, .pg, .uv, .ov);

    guestrail_seq #(.WAIT(WAIT)) dut (
        .clk, .rst_n, .test, .pg, .uv, .ov, .load_on, .so, .busy
    );

    int cycle = 0;
    always @(posedge clk) cycle++;

    initial begin
        failures = 0;
        done     = 1'b0;
    end

    function automatic void fail(input string what);
        failures++;
        $display("seq_tb: %s: %s", NAME, what);
    endfunction

    // -------------------------------------------------------------------------
    // Protocol rules at every cycle
    // -------------------------------------------------------------------------

    bit armed = 1'b0;                                // a TEST edge awaits its BUSY
    bit busy_last = 1'b0;
    bit seen_unknown, seen_load_idle, seen_so_idle, seen_busy_stray;

    // Icarus 13 reads $isunknown of a concatenation as unknown even when
    // every bit is known, so the reduction XOR stands in for it.
    always @(negedge clk) if (rst_n === 1'b1) begin
        if ((^{load_on, so, busy}) === 1'bx && !seen_unknown) begin
            fail("an output is unknown after reset");
            seen_unknown = 1'b1;
        end
        if (load_on && !busy && !seen_load_idle) begin
            fail("LOAD_ON is high while BUSY is low");
            seen_load_idle = 1'b1;
        end
        if (so && !busy && !seen_so_idle) begin
            fail("SO is high while BUSY is low");
            seen_so_idle = 1'b1;
        end
        if (busy && !busy_last) begin
            if (!armed && !seen_busy_stray) begin
                fail("BUSY rose without a TEST edge");
                seen_busy_stray = 1'b1;
            end
            armed = 1'b0;
        end
        busy_last = busy;
    end

    // -------------------------------------------------------------------------
    // One frame for each TEST edge
    // -------------------------------------------------------------------------

    initial begin : frames
        int t_test, t_busy, t_load, t_unload, t_start, n;
        logic [10:0] frame;

        for (int run = 0; run < RUNS; run++) begin
            @(posedge test);
            t_test = cycle;
            armed  = 1'b1;

            // BUSY
            n = 0;
            do begin @(negedge clk); n++; end while (busy !== 1'b1 && n < LIMIT);
            t_busy = cycle;
            if (busy !== 1'b1) begin
                fail($sformatf("run %0d: BUSY never rose", run));
                disable frames;
            end
            if (t_busy - t_test != SYNC_CYCLES)
                fail($sformatf("run %0d: BUSY rose %0d cycles after TEST, expected %0d",
                               run, t_busy - t_test, SYNC_CYCLES));

            // LOAD_ON pulse
            n = 0;
            while (load_on !== 1'b1 && n < LIMIT) begin @(negedge clk); n++; end
            t_load = cycle;
            if (load_on !== 1'b1) begin
                fail($sformatf("run %0d: LOAD_ON never rose", run));
                disable frames;
            end
            if (t_load - t_busy != 1)
                fail($sformatf("run %0d: LOAD_ON rose %0d cycles after BUSY, expected 1",
                               run, t_load - t_busy));

            n = 0;
            while (load_on === 1'b1 && n < LIMIT) begin @(negedge clk); n++; end
            t_unload = cycle;
            if (t_unload - t_load != WAIT)
                fail($sformatf("run %0d: LOAD_ON high for %0d cycles, expected %0d",
                               run, t_unload - t_load, WAIT));

            // wait with the load off, then the start bit
            n = 0;
            while (so !== 1'b1 && n < LIMIT) begin
                if (load_on !== 1'b0 || busy !== 1'b1) begin
                    fail($sformatf("run %0d: LOAD_ON or BUSY moved before the start bit", run));
                    disable frames;
                end
                @(negedge clk);
                n++;
            end
            t_start = cycle;
            if (so !== 1'b1) begin
                fail($sformatf("run %0d: no start bit on SO", run));
                disable frames;
            end
            // The third sample takes the last cycle of the wait, and the start
            // bit follows on the next one.
            if (t_start - t_unload != WAIT + 1)
                fail($sformatf("run %0d: start bit %0d cycles after LOAD_ON fell, expected %0d",
                               run, t_start - t_unload, WAIT + 1));

            // start bit, nine samples, pass bit
            for (int bit_index = 10; bit_index >= 0; bit_index--) begin
                if (busy !== 1'b1) fail($sformatf("run %0d: BUSY low during the shift", run));
                frame[bit_index] = so;
                @(negedge clk);
            end
            if (busy !== 1'b0)
                fail($sformatf("run %0d: BUSY still high after the pass bit", run));
            if (so !== 1'b0)
                fail($sformatf("run %0d: SO not low after the pass bit", run));

            // decoded frame
            if (frame[9:1] !== EXPECT)
                fail($sformatf("run %0d: samples %b_%b_%b, expected %b_%b_%b", run,
                               frame[9:7], frame[6:4], frame[3:1],
                               EXPECT[8:6], EXPECT[5:3], EXPECT[2:0]));
            if (frame[0] !== PASS)
                fail($sformatf("run %0d: pass bit %b, expected %b", run, frame[0], PASS));
        end
        done = 1'b1;
    end

endmodule

// =============================================================================
// Testbench
// =============================================================================

module seq_tb;

    localparam int RUNS = 2;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic en    = 1'b0;
    logic test  = 1'b0;

    always #500 clk = ~clk;                          // 1 MHz

    // parts
    localparam int PARTS = 6;

    int failures [PARTS];
    bit done [PARTS];

    seq_case #(.NAME("good"),         .EXPECT(9'b100_100_100), .RUNS(RUNS)) good_part
        (.clk, .rst_n, .en, .test, .failures(failures[0]), .done(done[0]));
    seq_case #(.NAME("dead_bias"),    .EXPECT(9'b010_010_010), .RUNS(RUNS)) dead_bias
        (.clk, .rst_n, .en, .test, .failures(failures[1]), .done(done[1]));
    seq_case #(.NAME("stuck_uv"),     .EXPECT(9'b010_010_010), .RUNS(RUNS)) stuck_uv
        (.clk, .rst_n, .en, .test, .failures(failures[2]), .done(done[2]));
    seq_case #(.NAME("load_sag"),     .EXPECT(9'b100_010_100), .RUNS(RUNS)) load_sag
        (.clk, .rst_n, .en, .test, .failures(failures[3]), .done(done[3]));
    seq_case #(.NAME("stuck_ov"),     .EXPECT(9'b001_001_001), .RUNS(RUNS)) stuck_ov
        (.clk, .rst_n, .en, .test, .failures(failures[4]), .done(done[4]));
    seq_case #(.NAME("slow_release"), .EXPECT(9'b100_100_001), .RUNS(RUNS)) slow_release
        (.clk, .rst_n, .en, .test, .failures(failures[5]), .done(done[5]));

    // bad parts
    defparam dead_bias.part.BIAS_GOOD      = 1'b0;   // no bias current
    defparam stuck_uv.part.GAIN            = 1.3;    // VOUT 1.56 V
    defparam load_sag.part.ROUT_OHM        = 25.0;   // 250 mV lower at 10 mA
    defparam stuck_ov.part.GAIN            = 1.7;    // VOUT 2.04 V
    defparam slow_release.part.PEAK_V      = 0.3;    // still above OV when sampled
    defparam slow_release.part.T_SETTLE_NS = 1.0e5;

    // TEST is raised once VOUT has settled from enable, and held high past
    // the end of the first frame to show that a level does not start another.
    initial begin
        #2000   en    = 1'b1;
        #1300   rst_n = 1'b1;
        #36000  test  = 1'b1;
        #160000 test  = 1'b0;
        #40000  test  = 1'b1;
        #120000 test  = 1'b0;
        #40000;

        begin : tally
            int total;
            total = 0;
            for (int part = 0; part < PARTS; part++) begin
                total += failures[part];
                if (!done[part]) begin
                    $display("seq_tb: part %0d did not finish its %0d frames", part, RUNS);
                    total++;
                end
            end
            $display("failures = %0d", total);
        end
        $finish;
    end

endmodule
