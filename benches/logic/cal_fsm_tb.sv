// Self-checking testbench of the calibration search against a replica of known target code.

`timescale 1ns / 1ps

module cal_fsm_tb;

    localparam int BITS = 6;
    localparam real PERIOD = 500.0;

    logic clk = 1'b0;
    logic rst_n;                       // unknown until power-up reset
    logic q;
    logic [BITS-1:0] code;
    logic rep_rst, chop, cmp_clk, csa_rst, csa_pre, iu_start, cal_done;

    int target;
    int cases = 0;
    int failures = 0;
    int x_outputs = 0;
    int cycles;
    int integrate;
    int free_cycles;                   // clock edges since rep_rst fell
    int chopped;
    int strobes;
    int steady;                        // clock edges since the code last changed
    logic [BITS-1:0] last_code;

    cal_fsm dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // REPLICA
    // The replica ends above vth when the trial code gives more current than the target.
    always_ff @(posedge cmp_clk) q <= (code > target);

    task automatic check_known(string when);
        if ((^{code, rep_rst, chop, cmp_clk, csa_rst, csa_pre, iu_start, cal_done}) === 1'bx) begin
            x_outputs++;
            $display("unknown output %s: code=%b rep_rst=%b chop=%b cmp_clk=%b csa_rst=%b csa_pre=%b iu_start=%b cal_done=%b",
                     when, code, rep_rst, chop, cmp_clk, csa_rst, csa_pre, iu_start, cal_done);
        end
    endtask

    task automatic fail(string what);
        failures++;
        $display("FAIL target %0d: %s", target, what);
    endtask

    // RESET
    initial begin
        q = 1'b0;
        #1 rst_n = 1'b0;
        #1 check_known("in reset before any clock");
        for (target = 0; target < 64; target++) begin
            rst_n = 1'b0;
            #(PERIOD * 1.3);
            check_known("in reset");
            if (!csa_rst || !csa_pre || !iu_start || !rep_rst || chop || cal_done || cmp_clk) fail("reset levels");
            if (code !== '1) fail($sformatf("code %0d in reset, not full scale", code));
            @(negedge clk) rst_n = 1'b1;

            // SEARCH
            cycles = 0;
            integrate = 0;
            free_cycles = 0;
            chopped = 0;
            strobes = 0;
            steady = 0;
            last_code = code;
            while (!cal_done && cycles < 80) begin
                @(posedge clk);
                #1;
                cycles++;
                check_known("during the search");
                if (!rep_rst) integrate++;
                free_cycles = rep_rst ? 0 : free_cycles + 1;
                steady = (code === last_code) ? steady + 1 : 0;
                last_code = code;

                // START AND SETTLE
                // Full scale for six edges, then code 32 until the first decision. Each trial
                // opens once its code has stood 8 edges (bit 5) or b + 2 edges (bit b).
                if (cycles <= 5 && code !== '1) fail($sformatf("code %0d at edge %0d of the start", code, cycles));
                if (cycles >= 6 && strobes == 0 && code !== 6'd32) fail($sformatf("code %0d at edge %0d before the first trial", code, cycles));
                if (free_cycles == 1 && steady != (strobes == 0 ? 8 : BITS - strobes + 1))
                    fail($sformatf("trial %0d opens after %0d edges on its code", strobes, steady));

                // CHOP
                // The window runs from the edge that releases rep_rst to the strobe,
                // four edges later, and chop must cover its last two cycles.
                if (chop !== (free_cycles >= 3)) fail($sformatf("chop %b at edge %0d of the window", chop, free_cycles));
                if (cmp_clk !== (free_cycles == 5)) fail($sformatf("cmp_clk %b at edge %0d of the window", cmp_clk, free_cycles));
                if (chop && !cmp_clk) chopped++;

                // PRECHARGE
                // Held until the strobe of bit 3, the third, released with it.
                if (cmp_clk) strobes++;
                if (csa_pre !== (strobes < 3 || (cmp_clk && strobes == 3))) fail($sformatf("csa_pre %b after %0d strobes", csa_pre, strobes));
                if (!cal_done && !csa_rst) fail("preset released before done");

                // DAC REFERENCE PULL-UP
                // Released two edges after reset, long before the first window opens.
                if (iu_start !== (cycles < 2)) fail($sformatf("iu_start %b at edge %0d", iu_start, cycles));
            end
            cases++;
            if (!cal_done) fail("never done");
            if (cycles != 64) fail($sformatf("%0d cycles", cycles));
            if (code != target) fail($sformatf("code %0d", code));
            if (integrate != BITS * (4 + 1)) fail($sformatf("%0d cycles with the integrator free", integrate));
            if (chopped != BITS * 2) fail($sformatf("%0d chopped cycles before the strobes", chopped));
            repeat (3) @(posedge clk);
            #1;
            if (code != target || !cal_done || csa_rst || iu_start || cmp_clk || chop || !rep_rst) fail("state after done");
        end
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
