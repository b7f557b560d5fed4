// ---------------------------------------------------------------------------
// ramsense_chopper_reset_tb.sv    Reset test of the chopper logic
// ---------------------------------------------------------------------------

`timescale 1ns / 10ps

module ramsense_chopper_reset_tb;

    localparam real HALF_PERIOD = 12.5;

    logic       clk;
    logic       rst_n;
    logic       chop;
    logic [1:0] div;
    logic       running = 1'b0;
    logic       pha, phb, dma, dmb, smp, en;

    integer unknowns = 0;
    integer checked  = 0;

    ramsense_chopper dut (
        .CLK(clk), .RST_N(rst_n), .CHOP(chop), .DIV(div),
        .PHA(pha), .PHB(phb), .DMA(dma), .DMB(dmb), .SMP(smp), .EN(en)
    );

    always #(HALF_PERIOD) if (running) clk = ~clk;

    // every output bit that is x or z counts once a check
    task automatic look(input string where);
        logic [5:0] now;
        now     = {pha, phb, dma, dmb, smp, en};
        checked = checked + 1;
        for (integer bit_index = 0; bit_index < 6; bit_index = bit_index + 1)
            if (now[bit_index] !== 1'b0 && now[bit_index] !== 1'b1) begin
                unknowns = unknowns + 1;
                if (unknowns <= 20)
                    $display("%t: output %b %s", $time, now, where);
            end
    endtask

    always @(negedge clk) if (rst_n === 1'b1) look("after release");

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Every input starts unknown and the clock is stopped, so only the
        // asynchronous reset can set the registers.
        clk   = 1'bx;
        rst_n = 1'bx;
        chop  = 1'bx;
        div   = 2'bxx;
        #40;

        rst_n = 1'b0;
        chop  = 1'b0;
        div   = 2'd0;
        #5 look("with RST_N low and no clock");

        clk     = 1'b0;
        running = 1'b1;
        repeat (4) begin
            @(negedge clk);
            look("with RST_N low and the clock running");
        end
        #3 rst_n = 1'b1;

        // some periods at every DIV
        for (integer setting = 0; setting < 4; setting = setting + 1) begin
            div = setting[1:0];
            repeat (5) @(posedge clk);
            #7 chop = 1'b1;
            repeat (4 * (8 << setting)) @(posedge clk);
            #7 chop = 1'b0;
        end

        // reset again in mid-period
        #7 chop = 1'b1;
        repeat (37) @(posedge clk);
        #9 rst_n = 1'b0;
        #2 look("at once after RST_N falls");
        repeat (3) @(posedge clk);
        #5 rst_n = 1'b1;
        repeat (3 * 64) @(posedge clk);

        $display("checked %0d samples of six outputs", checked);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
