// ------------------------------------------------------------------------------
// sar_logic_tb.sv    self-checking bench of the logic around a converter model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_logic_tb;

    localparam real PERIOD = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd;
    logic       cmp;
    logic       smp;
    logic       tsw;
    logic       en;
    logic       park;
    logic       cen;
    logic [7:0] d;
    logic [7:0] data;
    logic       valid;

    initial $timeformat(-9, 0, "", 0);

    integer failures = 0;
    integer unknowns = 0;
    integer checked  = 0;

    sar_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Converter model
    // ------------------------------------------------------------------------

    // The input is held in code units. The top plate samples it when tsw
    // opens, and the comparator decides on each falling edge of its gated
    // clock whether the trial code d lies above it. The model gates with cen
    // at once, while sar_powerdown retimes cen on the rising edge, so after
    // entry into power-down the circuit starts one more evaluation on the
    // falling edge, as park rises, and the logic ignores it.
    real input_code = 100.5;
    real sampled    = 0.0;
    wire clkc       = clk & cen & ~park;

    always @(negedge tsw) sampled = input_code;

    always @(negedge clkc) cmp <= (d > sampled);

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // Every valid carries the code of the input sampled ten cycles after
    // sampling started, never one from before a power-down or reset.
    real    expected_code = -1.0;
    time    sampling_start = 0;
    logic   conversion_whole = 1'b0;

    always @(posedge smp) begin
        sampling_start   = $time;
        conversion_whole = 1'b1;
    end

    always @(posedge park or negedge rst_n) conversion_whole = 1'b0;

    always @(posedge valid) begin
        checked = checked + 1;
        if (!conversion_whole)
            fail("valid after an abandoned conversion");
        if ($time - sampling_start < 10 * PERIOD - 5 || $time - sampling_start > 10 * PERIOD + 5)
            fail($sformatf("valid %0t ns after sampling started, not ten cycles", $time - sampling_start));
        if (data !== $rtoi(sampled))
            fail($sformatf("code %0d for input %0.2f", data, sampled));
    end

    // Power-down as the sequencer must take it: entered on every edge with
    // pd high, left on the first edge with pd low, and set by reset
    logic powerdown      = 1'b1;
    logic powerdown_last = 1'b1;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            powerdown      <= 1'b1;
            powerdown_last <= 1'b1;
        end else begin
            powerdown      <= pd;
            powerdown_last <= powerdown;
        end
    end

    // Controls against the sequence of a conversion. For the first half
    // cycle of power-down the drivers hold the plates at 0111 1111 while the
    // top plate is pulled to vcm, and park follows.
    always @(posedge clk) begin
        #50;
        if (!rst_n) begin
        end else if (powerdown) begin
            if (smp || !tsw || cen || valid)
                fail($sformatf("controls not stopped in power-down: smp %b tsw %b cen %b valid %b", smp, tsw, cen, valid));
            if (park !== powerdown_last)
                fail($sformatf("park %b on a rising edge %s power-down", park, powerdown_last ? "within" : "entering"));
            if (!powerdown_last && (en !== 1'b1 || d !== 8'b0111_1111))
                fail($sformatf("plates not at mid-scale on entry: en %b d %b", en, d));
            if (powerdown_last && (en !== 1'b0 || d !== 8'd0))
                fail($sformatf("drivers still set in power-down: en %b d %b", en, d));
        end else begin
            if (park)
                fail("park still high after the edge that leaves power-down");
            if (smp && en)
                fail("input switch and drivers both on");
            if (en && tsw)
                fail("drivers on with the top plate held");
        end
    end

    always @(negedge clk) begin
        #50;
        if (rst_n && park !== powerdown)
            fail($sformatf("park %b half a cycle after an edge that %s power-down", park, powerdown ? "enters" : "leaves"));
    end

    // The top-plate switch must be closed well before the plates are
    // parked, except under reset, which parks at once.
    time top_held_at = 0;

    always @(posedge tsw) top_held_at = $time;

    always @(posedge park) begin
        if (rst_n && (!tsw || $time - top_held_at < 0.4 * PERIOD))
            fail($sformatf("plates parked %0t ns after the top-plate switch closed", tsw ? $time - top_held_at : 0));
    end

    // Sampling must never start onto parked plates.
    always @(posedge smp) begin
        #1;
        if (park)
            fail("park still high 1 ns after sampling started");
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic edge_after(input integer cycles);
        repeat (cycles) @(posedge clk);
        #1;
    endtask

    task automatic convert_input(input real code);
        input_code = code;
        edge_after(10);
    endtask

    // Count outputs that hold x or z
    task automatic count_unknowns;
        logic [22:0] outputs;
        outputs = {smp, tsw, en, park, cen, d, data, valid};
        for (int bit_index = 0; bit_index < 23; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknowns = unknowns + 1;
    endtask

    initial begin
        // Reset test: every input but rst_n is still unknown.
        rst_n = 1'bx;
        pd    = 1'bx;
        cmp   = 1'bx;
        #1 rst_n = 1'b0;
        #(PERIOD * 0.3);
        count_unknowns();
        if (data !== 8'd0 || valid !== 1'b0 || park !== 1'b1)
            fail("reset state");
        pd  = 1'b0;
        cmp = 1'b0;

        // Release synchronously, then convert a spread of inputs
        @(posedge clk);
        #1 rst_n = 1'b1;
        edge_after(1);
        for (int code = 0; code < 256; code += 17)
            convert_input(code + 0.5);
        convert_input(255.5);
        convert_input(0.2);

        // pd asserted in every cycle of a conversion, early and late in the
        // cycle, then released 1 ns after an edge
        for (int run = 0; run < 20; run++) begin
            int cycle;
            cycle = run % 10;
            input_code = 37.5 + 19 * cycle;
            edge_after(cycle);
            if (run >= 10)
                #(PERIOD * 0.7);
            pd = 1'b1;
            edge_after(1 + run % 3);
            if (!tsw || smp || cen)
                fail($sformatf("power-down not entered from cycle %0d", cycle));
            pd = 1'b0;
            edge_after(1);
            if (!smp)
                fail($sformatf("sampling not started one edge after release (entry at cycle %0d)", cycle));
            edge_after(10);
            if (!valid)
                fail($sformatf("first conversion after release from cycle %0d gave no valid", cycle));
        end

        // Reset in the middle of a conversion
        input_code = 200.5;
        edge_after(4);
        #300 rst_n = 1'b0;
        #1;
        count_unknowns();
        if (data !== 8'd0 || valid !== 1'b0 || park !== 1'b1 || smp !== 1'b0 || tsw !== 1'b1)
            fail("asynchronous reset state");
        @(posedge clk);
        #1 rst_n = 1'b1;
        edge_after(1);
        convert_input(200.5);
        convert_input(12.5);

        if (checked < 40)
            fail($sformatf("only %0d codes checked", checked));
        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
