// Reset test of pll_ctrl

`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       fbclk = 1'b0;
    logic       rst_n = 1'b1;
    logic       phase_ok = 1'b0;
    logic       in_lo = 1'b1;
    logic       in_hi = 1'b1;
    logic [3:0] addr = 4'd0;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;
    logic       re = 1'b0;

    logic [7:0] rdata;
    logic       bias_en;
    logic       vco_en;
    logic       ring_a;
    logic       ring_b;
    logic [3:0] p;
    logic [3:0] cp_code;
    logic       cp_hold;
    logic       preset;
    logic       locked;
    logic       lol;
    logic       no_mode;

    int unknown_bits = 0;
    int checks = 0;

    pll_ctrl dut (.*);

    // Clocks at 100 MHz, fbclk slightly fast and out of phase
    always #5 clk = ~clk;
    initial begin
        #1.7;
        forever #4.6 fbclk = ~fbclk;
    end

    // Report every unknown bit of one output
    task automatic check_output(input string name, input logic [7:0] value, input int width, input string phase);
        if (checks == 0) $display("reset_tb: checked %s %0d", name, width);
        for (int i = 0; i < width; i++) begin
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                $display("reset_tb: unknown %s[%0d] = %b %s at %0t", name, i, value[i], phase, $time);
                unknown_bits++;
            end
        end
    endtask

    task automatic check_all(input string phase);
        $display("reset_tb: check %s at %0t", phase, $time);
        check_output("rdata", rdata, 8, phase);
        check_output("bias_en", {7'd0, bias_en}, 1, phase);
        check_output("vco_en", {7'd0, vco_en}, 1, phase);
        check_output("ring_a", {7'd0, ring_a}, 1, phase);
        check_output("ring_b", {7'd0, ring_b}, 1, phase);
        check_output("p", {4'd0, p}, 4, phase);
        check_output("cp_code", {4'd0, cp_code}, 4, phase);
        check_output("cp_hold", {7'd0, cp_hold}, 1, phase);
        check_output("preset", {7'd0, preset}, 1, phase);
        check_output("locked", {7'd0, locked}, 1, phase);
        check_output("lol", {7'd0, lol}, 1, phase);
        check_output("no_mode", {7'd0, no_mode}, 1, phase);
        checks++;
    endtask

    initial begin
        // Assert reset with every input driven
        #2 rst_n = 1'b0;
        #60 check_all("in_reset");
        #40 check_all("in_reset_late");

        // Release between clock edges and read a register
        #3.3 rst_n = 1'b1;
        #2 check_all("at_release");
        @(posedge clk);
        re = 1'b1;
        addr = 4'h1;
        repeat (3) @(posedge clk);
        #1 check_all("after_3_cycles");
        re = 1'b0;
        repeat (20) @(posedge clk);
        #1 check_all("after_23_cycles");
        $display("reset_tb: done checks %0d unknown %0d", checks, unknown_bits);
        $finish;
    end

endmodule
