// Wake-up sequencer for the Nyadel modulator.
// EN and PORB together reset every flop asynchronously, so the macro powers down at once with no
// clock. Once both are high, two flops synchronise the release, a saturating counter then holds
// RST high while the bias settles, and READY follows SETTLE_CYCLES clocks after RST falls.
// RST falls on the 43rd rising clock edge after EN rises and READY rises on the 59th.
module nyadel_seq #(
    parameter int BIAS_CYCLES = 40,
    parameter int SETTLE_CYCLES = 16
) (
    input  logic clk,
    input  logic en,
    input  logic porb,
    output logic rst,
    output logic ready
);

    localparam int LAST = BIAS_CYCLES + SETTLE_CYCLES;
    localparam int WIDTH = $clog2(LAST + 1);

    logic reset_n;
    logic [1:0] sync;
    logic [WIDTH-1:0] count;

    assign reset_n = en & porb;

    // release synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) sync <= '0;
        else sync <= {sync[0], 1'b1};
    end

    // saturating counter
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) count <= '0;
        else if (sync[1] && count != WIDTH'(LAST)) count <= count + 1'b1;
    end

    // registered outputs
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rst <= 1'b1;
            ready <= 1'b0;
        end else begin
            rst <= count < WIDTH'(BIAS_CYCLES);
            ready <= count == WIDTH'(LAST);
        end
    end

endmodule
