// seq_tb: self-checking bench of akela_seq against tb/seq_ref.sv.
// Prints exactly one line, `failures = N`: the number of checks that failed. Checks:
//   * pwr_on, fast and ready equal the reference's (an X or Z counts as a mismatch) 1 ns after every
//     rising and falling clock edge and 0.5 ns after each change of en or rst_n;
//   * the gated clock makes no edge while pwr_on is low (the clock gate works);
//   * each fast window, timed from en, lasts the expected number of periods (an absolute check
//     beside the model).
// Scenarios: reset, two wakes with fast_cycles = 10 (en landing in either clock phase), fast_cycles
// 0, 1 and 15, en pulses shorter than a clock (inside one phase and across a rising edge), rst_n
// falling while awake and rising again with en high.
`timescale 1ns/1ps
module seq_tb;
    // inputs start unknown (power-up), then reset is asserted at 1 ns: the registers see pwr_on fall
    logic clk = 1'b0, rst_n = 1'bx, en = 1'bx;
    logic [3:0] fc = 4'd10;
    logic pwr_on, fast, ready;      // design
    logic r_pwr_on, r_fast, r_ready; // reference
    int failures = 0;
    int gclk_asleep_edges = 0;
    real t_en_rise, t_fast_fall;

    always #5 clk = ~clk;           // 100 MHz, rising edges at 5, 15, 25, ... ns

    akela_seq dut (.clk(clk), .rst_n(rst_n), .en(en), .fast_cycles(fc),
                   .pwr_on(pwr_on), .fast(fast), .ready(ready));
    seq_ref   ref_model (.clk(clk), .rst_n(rst_n), .en(en), .fast_cycles(fc),
                   .pwr_on(r_pwr_on), .fast(r_fast), .ready(r_ready));

    // one failed check
    task automatic fail(input string what);
        failures++;
`ifdef SEQ_TB_DEBUG
        $display("%t FAIL %s", $realtime, what);
`endif
    endtask

    task automatic compare(input string where);
        if (pwr_on !== r_pwr_on || fast !== r_fast || ready !== r_ready) begin
            failures++;
`ifdef SEQ_TB_DEBUG
            $display("%t %s dut %b%b%b ref %b%b%b", $realtime, where, pwr_on, fast, ready,
                     r_pwr_on, r_fast, r_ready);
`endif
        end
    endtask

    always @(posedge clk) begin #1 compare("rise"); end
    always @(negedge clk) begin #1 compare("fall"); end
    always @(en or rst_n) begin #0.5 compare("input"); end

    // the gated clock must not move while asleep
    always @(posedge dut.gclk) if (!pwr_on) begin
        gclk_asleep_edges++;
`ifdef SEQ_TB_DEBUG
        $display("%t gclk edge while asleep", $realtime);
`endif
    end

    // a wake of `hold` ns with fast_cycles = f, en rising at `phase` ns after a rising clock edge;
    // checks that fast lasts f+2 .. f+3 periods from en (+ 0.5 ns for the cells)
    task automatic wake(input int f, input real phase, input real hold);
        real dur;
        fc = f;
        @(posedge clk); #(phase);
        en = 1'b1; t_en_rise = $realtime;
        fork
            begin : watch
                @(negedge fast); t_fast_fall = $realtime;
                dur = t_fast_fall - t_en_rise;
                if (dur < (f + 2) * 10.0 || dur > (f + 3) * 10.0 + 0.5) fail($sformatf("window %0.1f ns", dur));
            end
        join_none
        #(hold);
        if (fast) fail("fast still high at the end of a wake");
        disable fork;
        if (!ready) fail("not ready at the end of a wake");
        en = 1'b0;
        #0.5 if (pwr_on !== 1'b0 || fast !== 1'b0 || ready !== 1'b0) fail("outputs not cleared");
        #(47.3);
    endtask

    initial begin
        // reset, asleep, clock running
        #1 rst_n = 1'b0; en = 1'b0;
        #22 if (pwr_on !== 1'b0 || fast !== 1'b0 || ready !== 1'b0) fail("outputs not cleared in reset");
        rst_n = 1'b1;
        #40;
        wake(10, 2.0, 250.0);   // en lands in the clock's high phase
        wake(10, 7.0, 250.0);   // second wake, en in the low phase: starts from cleared state
        wake(0, 3.0, 100.0);
        wake(1, 8.0, 100.0);
        wake(15, 6.0, 300.0);
        // en pulses shorter than a clock: within the low phase, then across a rising edge
        @(posedge clk); #6.0; en = 1'b1; #3.0; en = 1'b0;
        #0.5 if (ready !== 1'b0) fail("ready after a short en pulse");
        @(posedge clk); #8.0; en = 1'b1; #4.0; en = 1'b0;
        #0.5 if (ready !== 1'b0) fail("ready after a short en pulse");
        #50;
        // rst_n falls while awake, then rises with en high: a fresh wake
        fc = 4'd3;
        @(posedge clk); #4.0; en = 1'b1;
        #200 if (!ready) fail("not ready before rst_n falls");
        @(posedge clk); #2.0; rst_n = 1'b0;
        #0.5 if (pwr_on !== 1'b0 || fast !== 1'b0 || ready !== 1'b0) fail("outputs not cleared");
        #33.0; rst_n = 1'b1; t_en_rise = $realtime;
        @(negedge fast) if ($realtime - t_en_rise < 50.0 || $realtime - t_en_rise > 60.5)
            fail("window after rst_n rises");
        #100; @(posedge clk); #3.0; en = 1'b0;
        #100;
        if (gclk_asleep_edges != 0) fail($sformatf("%0d gated-clock edges while asleep", gclk_asleep_edges));
        failures += (gclk_asleep_edges > 1) ? gclk_asleep_edges - 1 : 0;
        $display("failures = %0d", failures);
        $finish(0);
    end

    // a hung bench is a failure too
    initial begin
        #20000;
        $display("failures = %0d", failures + 1000);
        $finish(0);
    end
endmodule
