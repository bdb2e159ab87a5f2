// The datapath selects y from a (sel high) or b (sel low) and reports whether y equals c and whether
// y is zero. Every input is registered on the rising clock edge, and eq and zero are registered again,
// so a vector applied at the inputs reaches eq and zero two rising edges later.
// There is no reset, because the kit's dfxtp_1 has none.
module dp8 (
    input wire clk,
    input wire [7:0] a,
    input wire [7:0] b,
    input wire sel,
    input wire [7:0] c,
    output reg eq,
    output reg zero
);

    reg [7:0] a_q;
    reg [7:0] b_q;
    reg [7:0] c_q;
    reg sel_q;
    wire [7:0] y;

    // input registers
    always @(posedge clk) begin
        a_q <= a;
        b_q <= b;
        c_q <= c;
        sel_q <= sel;
    end

    assign y = sel_q ? a_q : b_q;

    // output registers
    always @(posedge clk) begin
        eq <= (y == c_q);
        zero <= (y == 8'd0);
    end

endmodule
