// Reset test of the wake-up sequencer from unknown flops, for Icarus
`timescale 1ns / 1ps

module nyadel_seq_reset_tb;

    localparam real PERIOD = 25.0;
    localparam int RUN_CLOCKS = 120;

    integer order = 0;
    integer unknowns = 0;
    integer samples = 0;
    reg watching = 1'b0;

    reg clk = 1'b0;
    reg en = 1'b0;
    reg porb = 1'b0;
    wire rst, ready;

    nyadel_seq dut (.clk(clk), .en(en), .porb(porb), .rst(rst), .ready(ready));

    always #(PERIOD / 2) clk = ~clk;

    // Every unknown transition, and every clock's sample. Icarus 13 gives $isunknown of a
    // concatenation as 1 whatever its bits, so the XOR reduction tests for X or Z instead.
    always @(rst or ready)
        if (watching && ^{rst, ready} === 1'bx) unknowns = unknowns + 1;

    always @(negedge clk)
        if (watching) begin
            samples = samples + 1;
            if (^{rst, ready} === 1'bx) unknowns = unknowns + 1;
        end

    initial begin
        if (!$value$plusargs("order=%d", order)) order = 0;

        // Order 0: EN is high from time zero and PORB releases the flops. Order 1: PORB rises
        // first and EN follows three and a half clocks later.
        if (order == 0) begin
            en = 1'b1;
            #(4.3 * PERIOD) porb = 1'b1;
            watching = 1'b1;
        end else begin
            #(2.1 * PERIOD) porb = 1'b1;
            watching = 1'b1;
            #(3.5 * PERIOD) en = 1'b1;
        end

        repeat (RUN_CLOCKS) @(posedge clk);
        #1;
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_samples = %0d", samples);
        $display("final_rst = %0d", rst === 1'b1);
        $display("final_ready = %0d", ready === 1'b1);
        $display("end of bench");
        $finish;
    end

endmodule
