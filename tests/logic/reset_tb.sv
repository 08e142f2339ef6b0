// Reset test: every output of the control logic must be known during and after reset.

`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0, fdiv = 1'b0;
    logic       rst_n, fired, slip, amp_hi, reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    wire        en, preset, help_en, ss_en, locked, cal_fail;
    wire  [2:0] band, tail;
    wire  [3:0] trim, amp_sel;
    wire  [7:0] reg_rdata;

    rastank_ctrl dut (.*);

    always #8 clk = ~clk;
    always #7.9 fdiv = ~fdiv;

    wire [35:0] outputs = {en, band, tail, preset, help_en, ss_en, trim, amp_sel, reg_rdata, locked, cal_fail};

    logic [35:0] unknown = '0;
    int          checks = 0;

    task automatic check();
        for (int i = 0; i < 36; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
        checks++;
    endtask

    initial begin
        rst_n = 1'b0;
        {fired, slip, amp_hi, reg_we} = 4'b0000;
        reg_addr  = 4'd0;
        reg_wdata = 8'd0;

        // during reset
        #1 check();
        repeat (4) @(negedge clk) check();

        // after release, every register address read back
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 400; cycle++) begin
            @(negedge clk);
            reg_addr = 4'(cycle);
            check();
        end

        $display("checks = %0d", checks);
        for (int i = 0; i < 36; i++)
            if (unknown[i]) $display("unknown output bit %0d", i);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
