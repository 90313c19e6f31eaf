// -----------------------------------------------------------------------------
// seq_reset_tb.sv  sequencer outputs after reset, with unknown inputs
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module seq_reset_tb;

    localparam int PARTS  = 3;
    localparam int CYCLES = 160;                     // after release, longer than a frame

    logic clk = 1'b0;
    always #500 clk = ~clk;                          // 1 MHz

    // stimulus for each instance
    logic [PARTS-1:0] rst_n, test, pg, uv, ov;
    logic [PARTS-1:0] load_on, so, busy;

    for (genvar part = 0; part < PARTS; part++) begin : parts
        guestrail_seq dut (
            .clk, .rst_n(rst_n[part]), .test(test[part]),
            .pg(pg[part]), .uv(uv[part]), .ov(ov[part]),
            .load_on(load_on[part]), .so(so[part]), .busy(busy[part])
        );
    end

    // One flag for each output of each instance, set when it is seen unknown
    // at a check. Icarus 13 reads $isunknown of a concatenation as unknown, so
    // single bits are checked.
    bit [PARTS-1:0] load_on_unknown, so_unknown, busy_unknown;

    task automatic check();
        for (int part = 0; part < PARTS; part++) begin
            if ($isunknown(load_on[part])) load_on_unknown[part] = 1'b1;
            if ($isunknown(so[part]))      so_unknown[part]      = 1'b1;
            if ($isunknown(busy[part]))    busy_unknown[part]    = 1'b1;
        end
    endtask

    initial begin : run
        int unknowns;

        // 0: inputs unknown before and during reset, defined before release
        // 1: inputs at defined levels, reset again in the middle of a frame
        // 2: inputs unknown before and during reset, TEST high at release
        rst_n = 'x;
        test  = 3'bx0x;
        pg    = 3'bx1x;
        uv    = 3'bx0x;
        ov    = 3'bx0x;

        // reset applied between clock edges, checked before the next edge
        #2200 rst_n = '0;
        #100  check();
        #3000;
        {test[0], pg[0], uv[0], ov[0]} = 4'b0100;
        {test[2], pg[2], uv[2], ov[2]} = 4'b1100;
        #1400 rst_n = '1;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk);
            check();
            case (cycle)
                10: test[1] = 1'b1;
                60: begin
                    #200 rst_n[1] = 1'b0;
                    #100 check();
                end
                63: rst_n[1] = 1'b1;
                default: ;
            endcase
        end

        unknowns = 0;
        for (int part = 0; part < PARTS; part++)
            unknowns += load_on_unknown[part] + so_unknown[part] + busy_unknown[part];
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
