// Self-checking testbench of agola_startup against its own reference model.

`timescale 1ns / 1ps

`ifndef AGOLA_CODE_TABLE
`define AGOLA_CODE_TABLE "rtl/code_table.txt"
`endif

module agola_startup_tb;

    localparam real CLOCK_NS = 62.5;
    localparam int WINDOW_CYCLES = 16;
    localparam int RO_EN_RISE_EDGE = 3;
    localparam int READY_EDGE = 22;
    localparam int COUNTER_MAX = 127;
    // four skew edges, four speed edges, a grid of five skew by five speed bins
    localparam int TABLE_ENTRIES = 8 + 5 * 5;

    logic clk = 1'b0;
    logic rst_n;
    logic ro_n = 1'b1;
    logic ro_p = 1'b1;
    wire ro_en, ready;
    wire [1:0] nbl_code, bst_code;

    int failures = 0;
    int reset_unknowns = 0;
    int cases = 0;

    agola_startup dut (
        .clk(clk), .rst_n(rst_n), .ro_n(ro_n), .ro_p(ro_p),
        .ro_en(ro_en), .nbl_code(nbl_code), .bst_code(bst_code), .ready(ready)
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    // reference table, decoded here on its own
    logic [7:0] rom [0:63];
    initial $readmemh(`AGOLA_CODE_TABLE, rom);

    function automatic logic [3:0] reference_codes(int count_n, int count_p);
        int skew = 0, speed = 0;
        real ratio;
        logic [7:0] word;
        ratio = count_p == 0 ? 1.0e9 : 128.0 * count_n / count_p;
        for (int i = 0; i < 4; i++) if (ratio >= rom[i]) skew++;
        for (int i = 0; i < 4; i++) if (count_n + count_p >= rom[4 + i]) speed++;
        word = rom[8 + 5 * skew + speed];
        return {word[5:4], word[1:0]};
    endfunction

    function automatic int reference_count(real period_ns);
        int edges;
        edges = $floor(WINDOW_CYCLES * CLOCK_NS / period_ns) + 1;
        return edges > COUNTER_MAX ? COUNTER_MAX : edges;
    endfunction

    // ring models
    // Like the monitor cell, each ring rests high, and a ring stopped while low
    // still finishes its last rise.
    real period_n = 20.0, period_p = 20.0;
    int edges_n = 0, edges_p = 0;

    always begin
        @(posedge ro_en);
        while (ro_en) begin
            #(period_n / 2) ro_n = ~ro_n;
            if (ro_n) edges_n++;
        end
        if (!ro_n) begin
            #(period_n / 4) ro_n = 1'b1;
            edges_n++;
        end
    end

    always begin
        @(posedge ro_en);
        while (ro_en) begin
            #(period_p / 2) ro_p = ~ro_p;
            if (ro_p) edges_p++;
        end
        if (!ro_p) begin
            #(period_p / 4) ro_p = 1'b1;
            edges_p++;
        end
    end

    // unknown outputs after the first reset
    // Reduction XOR is x for any x or z bit; $isunknown on a concatenation is not used
    // because Icarus gets it wrong for mixed variables and nets.
    logic reset_seen = 1'b0;
    wire unknown = (^{ro_en, nbl_code, bst_code, ready}) === 1'bx;

    always @(negedge clk)
        if (reset_seen && unknown) begin
            reset_unknowns++;
            $display("FAIL unknown output at %0.1f ns: ro_en=%b nbl=%b bst=%b ready=%b",
                     $realtime, ro_en, nbl_code, bst_code, ready);
        end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL case %0d at %0.1f ns: %s", cases, $realtime, what);
        end
    endtask

    task automatic check_reset_state(input string when);
        check(ro_en === 1'b0 && ready === 1'b0 && nbl_code === 2'b00 && bst_code === 2'b00,
              $sformatf("%s: ro_en=%b ready=%b nbl=%b bst=%b", when, ro_en, ready, nbl_code, bst_code));
    endtask

    // One calibration from reset release, checked edge by edge.
    // The release lands at a given fraction of the clock period.
    task automatic calibrate(input real ring_n_ns, input real ring_p_ns, input real phase);
        int edge_count = 0, rise_edge = -1, fall_edge = -1, ready_edge = -1;
        int expect_n, expect_p;
        logic [3:0] expected;

        cases++;
        period_n = ring_n_ns;
        period_p = ring_p_ns;
        edges_n = 0;
        edges_p = 0;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(CLOCK_NS * phase);
        check_reset_state("in reset");
        rst_n = 1'b1;

        while (ready_edge < 0 && edge_count < READY_EDGE + 8) begin
            @(posedge clk);
            edge_count++;
            #1;
            if (ro_en === 1'b1 && rise_edge < 0) rise_edge = edge_count;
            if (ro_en === 1'b0 && rise_edge > 0 && fall_edge < 0) fall_edge = edge_count;
            if (ready === 1'b1) ready_edge = edge_count;
            else check(nbl_code === 2'b00 && bst_code === 2'b00, "codes set before READY");
        end

        expect_n = reference_count(ring_n_ns);
        expect_p = reference_count(ring_p_ns);
        expected = reference_codes(expect_n, expect_p);

        check(rise_edge == RO_EN_RISE_EDGE, $sformatf("RO_EN rose at edge %0d", rise_edge));
        check(fall_edge - rise_edge == WINDOW_CYCLES, $sformatf("RO_EN high for %0d cycles", fall_edge - rise_edge));
        check(ready_edge == READY_EDGE, $sformatf("READY at edge %0d", ready_edge));
        check((edges_n > COUNTER_MAX ? COUNTER_MAX : edges_n) == expect_n,
              $sformatf("ring N made %0d edges, model %0d", edges_n, expect_n));
        check(dut.held_n == 7'(expect_n) && dut.held_p == 7'(expect_p),
              $sformatf("counts %0d/%0d, model %0d/%0d", dut.held_n, dut.held_p, expect_n, expect_p));
        check({nbl_code, bst_code} === expected,
              $sformatf("codes %0d/%0d for counts %0d/%0d, model %0d/%0d",
                        nbl_code, bst_code, expect_n, expect_p, expected[3:2], expected[1:0]));

        // outputs hold while the rings stay stopped
        repeat (4) @(posedge clk);
        #1;
        check(ready === 1'b1 && ro_en === 1'b0 && {nbl_code, bst_code} === expected, "outputs moved after READY");
    endtask

    // Reset asserted part-way, as the wake sequencer does on power-down.
    task automatic reset_after(input int cycles, input real phase);
        cases++;
        repeat (cycles) @(posedge clk);
        #(CLOCK_NS * phase);
        rst_n = 1'b0;
        #1;
        check_reset_state($sformatf("reset asserted after %0d cycles", cycles));
        repeat (3) @(posedge clk);
        #1;
        check_reset_state("held in reset");
    endtask

    int seed = 20250601;
    int reset_cycles[6] = '{1, 2, 10, 18, 20, 21};

    initial begin
        // reset test: every output known once reset is asserted, before any clock edge
        #5 rst_n = 1'b0;

        // A table with a hole leaves the same unknown word in the model and the DUT, which
        // compare equal, so every entry that the decode can address must be known.
        for (int i = 0; i < TABLE_ENTRIES; i++)
            if ((^rom[i]) === 1'bx) begin
                failures++;
                $display("FAIL code table entry %0d is unknown", i);
            end

        #(CLOCK_NS * 0.2);
        reset_seen = 1'b1;
        cases++;
        check_reset_state("power-up reset");
        if (unknown) reset_unknowns++;

        // monitor corners, ring periods in ns
        calibrate(1000.0 / 59.73, 1000.0 / 60.19, 0.30);
        calibrate(1000.0 / 33.99, 1000.0 / 35.76, 0.55);
        calibrate(1000.0 / 84.44, 1000.0 / 90.55, 0.80);
        calibrate(1000.0 / 48.09, 1000.0 / 57.96, 0.05);
        calibrate(1000.0 / 54.57, 1000.0 / 47.57, 0.95);

        // counters at saturation: rings faster than the counter range
        calibrate(5.1, 5.3, 0.40);
        calibrate(5.1, 17.0, 0.40);
        calibrate(17.0, 4.3, 0.40);
        calibrate(1000.0 / 126.5, 1000.0 / 127.5, 0.20);

        // reset from power-down: in the synchroniser, the window, the settle cycles and after READY
        foreach (reset_cycles[i]) begin
            rst_n = 1'b0;
            @(posedge clk);
            #(CLOCK_NS * 0.2);
            rst_n = 1'b1;
            reset_after(reset_cycles[i], 0.3 + 0.1 * i);
            calibrate(16.1 + i, 18.3 - i, 0.1 * i);
        end
        reset_after(5, 0.6);
        calibrate(1000.0 / 70.3, 1000.0 / 64.9, 0.45);

        // random ring pairs over the whole count range
        for (int i = 0; i < 60; i++) begin
            real n_ns, p_ns;
            n_ns = 1000.0 / (28.03 + ($urandom(seed) % 1000) * 0.1);
            p_ns = 1000.0 / (28.03 + ($urandom % 1000) * 0.1);
            calibrate(n_ns, p_ns, ($urandom % 100) / 100.0);
        end

        $display("logic: %0d cases", cases);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("logic: done");
        $finish;
    end

    initial begin
        #(CLOCK_NS * 40 * 200);
        $display("FAIL timeout");
        $display("failures = %0d", failures + 1);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
