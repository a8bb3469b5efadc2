// ============================================================================
// reset_test.sv : pll_ctrl outputs known during and after reset
// ============================================================================

`timescale 1ps / 1ps

module reset_test;

    localparam int REF_HALF_PS = 2000;
    localparam int DIV_HALF_PS = 1900;
    localparam int RUN_CYCLES  = 3000;

    logic            ref_clk = 1'b0;
    logic            div_clk = 1'b0;
    logic            rst_n   = 1'b1;
    logic            psel    = 1'b0;
    logic            penable = 1'b0;
    logic            pwrite  = 1'b0;
    logic [7:0]      paddr   = '0;
    logic [31:0]     pwdata  = '0;
    logic            win     = 1'b0;
    logic            dout    = 1'b0;
    logic            ref_running = 1'b0;

    logic [31:0]     prdata;
    logic            pready, pslverr;
    logic            en, bias_fast, vctl_hold, chop, lock, ready, cal_fail;
    logic [1:0]      hold_sel, msel;
    logic [2:0]      band, dsel;
    logic [3:0]      icp;
    logic [7:0][4:0] trim;

    int unknowns = 0;
    int checks   = 0;

    pll_ctrl dut (.*);

    // ------------------------------------------------------------------------
    // Clocks: div_clk runs only while the core is enabled
    // ------------------------------------------------------------------------
    always #(REF_HALF_PS) if (ref_running) ref_clk = !ref_clk;
    always #(DIV_HALF_PS) if (en === 1'b1) div_clk = !div_clk;

    // ------------------------------------------------------------------------
    // Unknown check over every output
    // ------------------------------------------------------------------------
    task automatic check_port(input string name, input logic unknown);
        checks++;
        if (unknown) begin
            unknowns++;
            if (unknowns <= 20)
                $display("unknown %s at %0t ps (reset %b)", name, $time, rst_n);
        end
    endtask

    task automatic check_outputs;
        check_port("prdata",    $isunknown(prdata));
        check_port("pready",    $isunknown(pready));
        check_port("pslverr",   $isunknown(pslverr));
        check_port("en",        $isunknown(en));
        check_port("bias_fast", $isunknown(bias_fast));
        check_port("vctl_hold", $isunknown(vctl_hold));
        check_port("hold_sel",  $isunknown(hold_sel));
        check_port("band",      $isunknown(band));
        check_port("icp",       $isunknown(icp));
        check_port("msel",      $isunknown(msel));
        check_port("trim",      $isunknown(trim));
        check_port("dsel",      $isunknown(dsel));
        check_port("chop",      $isunknown(chop));
        check_port("lock",      $isunknown(lock));
        check_port("ready",     $isunknown(ready));
        check_port("cal_fail",  $isunknown(cal_fail));
    endtask

    task automatic apb_read(input logic [7:0] address);
        @(negedge ref_clk);
        psel  = 1'b1;
        paddr = address;
        @(negedge ref_clk);
        penable = 1'b1;
        @(negedge ref_clk);
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        // Reset with both clocks stopped
        #1000 rst_n = 1'b0;
        #1000 check_outputs();

        // Reset with the reference running
        ref_running = 1'b1;
        repeat (20) begin
            @(negedge ref_clk);
            check_outputs();
        end

        // Out of reset, inputs moving
        rst_n = 1'b1;
        fork
            repeat (RUN_CYCLES) begin
                @(negedge ref_clk);
                win  = $urandom % 2;
                dout = $urandom % 2;
                check_outputs();
            end
            begin
                repeat (200) @(negedge ref_clk);
                apb_read(8'h04);
                apb_read(8'h3C);
            end
        join

        // Reset again with both clocks running
        @(posedge ref_clk);
        #700 rst_n = 1'b0;
        #100 check_outputs();
        repeat (10) begin
            @(negedge ref_clk);
            check_outputs();
        end
        rst_n = 1'b1;
        repeat (100) begin
            @(negedge ref_clk);
            check_outputs();
        end

        $display("reset checks %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
