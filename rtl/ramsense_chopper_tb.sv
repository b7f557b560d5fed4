// ---------------------------------------------------------------------------
// ramsense_chopper_tb.sv    Self-checking testbench of the chopper logic
// ---------------------------------------------------------------------------

`timescale 1ns / 10ps

module ramsense_chopper_tb;

    localparam real HALF_PERIOD = 12.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       chop = 1'b0;
    logic [1:0] div = 2'd0;
    logic       pha, phb, dma, dmb, smp, en;

    integer seed     = 20240611;
    integer failures = 0;
    integer checked  = 0;

    ramsense_chopper dut (
        .CLK(clk), .RST_N(rst_n), .CHOP(chop), .DIV(div),
        .PHA(pha), .PHB(phb), .DMA(dma), .DMB(dmb), .SMP(smp), .EN(en)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // ---------------------------------------------------------------------
    // Reference model
    // ---------------------------------------------------------------------

    // The model counts clock cycles from the start of a period and reads
    // the slot table from that position. Its synchroniser samples CHOP on
    // the same edge as the logic, so a short pulse is predicted exactly.
    logic   model_first, model_second, model_running;
    integer position;
    logic [5:0] expected;

    function automatic logic [5:0] slot_table(input integer at, input integer slot_cycles);
        integer slot;
        logic   phase_a, phase_b, window_a, window_b, sample;
        slot     = at / slot_cycles;
        phase_a  = (slot == 0) || (slot == 1) || (slot == 2);
        phase_b  = (slot == 4) || (slot == 5) || (slot == 6);
        window_a = (at == 3 * slot_cycles - 2) || (at == 3 * slot_cycles - 1);
        window_b = (at == 7 * slot_cycles - 2) || (at == 7 * slot_cycles - 1);
        sample   = (slot == 7);
        return {phase_a, phase_b, window_a, window_b, sample, 1'b1};
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_first   <= 1'b0;
            model_second  <= 1'b0;
            model_running <= 1'b0;
            position      <= 0;
        end else begin
            model_first  <= chop;
            model_second <= model_first;
            if (!model_second) begin
                model_running <= 1'b0;
                position      <= 0;
            end else if (!model_running) begin
                model_running <= 1'b1;
                position      <= 0;
            end else begin
                position <= (position + 1) % (8 << div);
            end
        end
    end

    assign expected = model_running ? slot_table(position, 1 << div) : 6'b0;

    // ---------------------------------------------------------------------
    // Comparison and invariants
    // ---------------------------------------------------------------------

    logic [5:0] previous = 6'b0;
    integer     window_a_run = 0;
    integer     window_b_run = 0;

    task automatic fault(input string what);
        failures = failures + 1;
        if (failures <= 20)
            $display("%t: %s (DIV %0d, outputs %b, expected %b)",
                     $time, what, div, {pha, phb, dma, dmb, smp, en}, expected);
    endtask

    always @(negedge clk) begin
        logic [5:0] now;
        now     = {pha, phb, dma, dmb, smp, en};
        checked = checked + 1;

        if (now !== expected)
            fault("mismatch with the model");
        if (pha && phb)
            fault("PHA and PHB both high");
        if (smp && (dma || dmb))
            fault("SMP with a window");
        if ((dma && !pha) || (dmb && !phb))
            fault("window outside its phase");
        if ((pha && previous[4]) || (phb && previous[5]))
            fault("no non-overlap cycle between PHA and PHB");
        if (!en && (pha || phb || dma || dmb || smp))
            fault("output high with EN low");

        if (en && previous[3] && !dma && window_a_run != 2)
            fault("DMA window shorter than two cycles");
        if (en && previous[2] && !dmb && window_b_run != 2)
            fault("DMB window shorter than two cycles");

        window_a_run = dma ? window_a_run + 1 : 0;
        window_b_run = dmb ? window_b_run + 1 : 0;
        if (window_a_run > 2 || window_b_run > 2)
            fault("window longer than two cycles");

        previous = now;
    end

    // ---------------------------------------------------------------------
    // Stimulus
    // ---------------------------------------------------------------------

    function automatic integer pick(input integer low, input integer high);
        integer value;
        value = $random(seed);
        if (value < 0)
            value = -value;
        return low + value % (high - low + 1);
    endfunction

    // CHOP and RST_N move a whole number of nanoseconds after a rising edge
    // and never on one, so the logic and the model sample the same value.
    task automatic after_edge(input integer cycles);
        repeat (cycles) @(posedge clk);
        #(pick(1, 24));
    endtask

    task automatic chop_run(input integer on_cycles, input integer off_cycles);
        after_edge(1);
        chop = 1'b1;
        after_edge(on_cycles);
        chop = 1'b0;
        after_edge(off_cycles);
    endtask

    task automatic chop_pulse;
        after_edge(1);
        chop = 1'b1;
        #(pick(1, 20));
        chop = 1'b0;
        after_edge(pick(4, 10));
    endtask

    task automatic reset_pulse(input integer cycles);
        after_edge(1);
        rst_n = 1'b0;
        repeat (cycles) @(posedge clk);
        @(negedge clk);
        #(pick(1, 10));
        rst_n = 1'b1;
    endtask

    integer step, periods;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;

        for (integer setting = 0; setting < 4; setting = setting + 1) begin
            div     = setting[1:0];
            periods = 8 << setting;

            // long runs, dropped at random points
            for (step = 0; step < 6; step = step + 1)
                chop_run(pick(periods, 3 * periods), pick(3, 12));

            // pulses shorter than a clock cycle
            for (step = 0; step < 12; step = step + 1)
                chop_pulse;

            // reset asserted mid-period with CHOP held high
            for (step = 0; step < 3; step = step + 1) begin
                after_edge(1);
                chop = 1'b1;
                after_edge(pick(periods, 2 * periods));
                reset_pulse(pick(1, 5));
                after_edge(pick(periods, 2 * periods));
                chop = 1'b0;
                after_edge(pick(3, 8));
            end
        end

        repeat (4) @(posedge clk);
        $display("checked %0d clock cycles", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
