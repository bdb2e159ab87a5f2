// Self-checking testbench for rtl/dp8.v
module dp8_tb;

    parameter SEED = 7;
    parameter RANDOM_TRIPLES = 500;
    parameter REPORTED_MISMATCHES = 10;

    reg clk = 1'b0;
    reg sel = 1'b0;
    reg [7:0] a = 8'd0;
    reg [7:0] b = 8'd0;
    reg [7:0] c = 8'd0;
    wire eq;
    wire zero;

    dp8 dut (.clk(clk), .a(a), .b(b), .sel(sel), .c(c), .eq(eq), .zero(zero));

    always #5 clk = ~clk;

    // expected outputs of the last two vectors, newest first
    reg valid_1 = 1'b0;
    reg valid_2 = 1'b0;
    reg eq_1, eq_2, zero_1, zero_2;
    reg [24:0] vector_1, vector_2;

    integer vectors = 0;
    integer mismatches = 0;
    integer seed = SEED;
    integer bit_index, value_index, triple;
    reg [7:0] mask, value, random_a, random_b, random_c;
    reg [7:0] values [0:3];

    // Inputs change on the falling edge. The vector applied two falling edges earlier has passed
    // both register stages by then, so its outputs are compared at the same time.
    task apply;
        input valid;
        input sel_value;
        input [7:0] a_value, b_value, c_value;
        reg [7:0] y_value;
        begin
            @(negedge clk);
            if (valid_2) begin
                vectors = vectors + 1;
                if (eq !== eq_2 || zero !== zero_2) begin
                    mismatches = mismatches + 1;
                    if (mismatches <= REPORTED_MISMATCHES)
                        $display("MISMATCH sel=%b a=%h b=%h c=%h: eq %b want %b, zero %b want %b",
                                 vector_2[24], vector_2[23:16], vector_2[15:8], vector_2[7:0],
                                 eq, eq_2, zero, zero_2);
                end
            end

            valid_2 = valid_1;
            eq_2 = eq_1;
            zero_2 = zero_1;
            vector_2 = vector_1;

            y_value = sel_value ? a_value : b_value;
            valid_1 = valid;
            eq_1 = (y_value == c_value);
            zero_1 = (y_value == 8'd0);
            vector_1 = {sel_value, a_value, b_value, c_value};

            sel = sel_value;
            a = a_value;
            b = b_value;
            c = c_value;
        end
    endtask

    task both_sel;
        input [7:0] a_value, b_value, c_value;
        begin
            apply(1'b1, 1'b0, a_value, b_value, c_value);
            apply(1'b1, 1'b1, a_value, b_value, c_value);
        end
    endtask

    initial begin
        values[0] = 8'h00;
        values[1] = 8'hff;
        values[2] = 8'h55;
        values[3] = 8'h96;

        // all zero, all one, opposite operands
        both_sel(8'h00, 8'h00, 8'h00);
        both_sel(8'hff, 8'hff, 8'hff);
        both_sel(8'h00, 8'hff, 8'h00);
        both_sel(8'h00, 8'hff, 8'hff);
        both_sel(8'hff, 8'h00, 8'h00);
        both_sel(8'hff, 8'h00, 8'hff);

        // walking ones
        for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin
            mask = 8'd1 << bit_index;
            both_sel(mask, 8'h00, mask);
            both_sel(8'h00, mask, mask);
        end

        // c equal to y, then c one bit off y, with the other operand the complement of y
        for (value_index = 0; value_index < 4; value_index = value_index + 1) begin
            value = values[value_index];
            both_sel(value, ~value, value);
            both_sel(~value, value, value);
            for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin
                mask = 8'd1 << bit_index;
                both_sel(value, ~value, value ^ mask);
                both_sel(~value, value, value ^ mask);
            end
        end

        // random operands, where c is random, a or b in turn so that eq is often high
        for (triple = 0; triple < RANDOM_TRIPLES; triple = triple + 1) begin
            random_a = $random(seed);
            random_b = $random(seed);
            random_c = $random(seed);
            if (triple % 3 == 1)
                random_c = random_a;
            else if (triple % 3 == 2)
                random_c = random_b;
            both_sel(random_a, random_b, random_c);
        end

        // flush the two stages
        apply(1'b0, 1'b0, 8'h00, 8'h00, 8'h00);
        apply(1'b0, 1'b0, 8'h00, 8'h00, 8'h00);

        $display("vectors = %0d", vectors);
        $display("mismatches = %0d", mismatches);
        if (vectors == 0 || mismatches != 0) begin
            $display("FAIL");
            $fatal(1, "dp8_tb failed");
        end
        $display("PASS");
        $finish;
    end

endmodule
