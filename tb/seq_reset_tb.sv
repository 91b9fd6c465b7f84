// seq_reset_tb: counts unknown outputs of akela_seq after reset, in several wake-up scenarios.
`timescale 1ns/1ps
module seq_reset_tb;
    localparam int SCENARIOS = 6;
    localparam logic [SCENARIOS-1:0] CLOCK_STOPPED_AT_START = 6'b001100;
    localparam logic [SCENARIOS-1:0] CLOCK_STOPPED_HIGH = 6'b001000;

    // every scenario has its own copy of the design, so each starts with unknown registers
    logic clk [SCENARIOS];
    logic running [SCENARIOS];          // clock toggles, else it stays at stopped_level
    logic stopped_level [SCENARIOS];
    logic rst_n [SCENARIOS];
    logic en [SCENARIOS];
    logic checking [SCENARIOS];         // set once reset has been asserted
    logic pwr_on [SCENARIOS], fast [SCENARIOS], ready [SCENARIOS];
    int unknown_outputs = 0;
    int finished = 0;

    for (genvar i = 0; i < SCENARIOS; i++) begin : scenario
        initial begin
            clk[i] = 1'b0;
            running[i] = !CLOCK_STOPPED_AT_START[i];
            stopped_level[i] = CLOCK_STOPPED_HIGH[i];
            checking[i] = 1'b0;
        end

        always #5 clk[i] = running[i] ? ~clk[i] : stopped_level[i];

        akela_seq dut (.clk(clk[i]), .rst_n(rst_n[i]), .en(en[i]), .fast_cycles(4'd3),
                       .pwr_on(pwr_on[i]), .fast(fast[i]), .ready(ready[i]));
    end

    // SAMPLING
    // Inputs and clocks move on whole nanoseconds, so outputs are read half-way between.
    initial begin
        #2.5;
        forever begin
            for (int i = 0; i < SCENARIOS; i++) if (checking[i]) begin
                if ($isunknown(pwr_on[i])) begin unknown_outputs++; report(i, "pwr_on"); end
                if ($isunknown(fast[i]))   begin unknown_outputs++; report(i, "fast"); end
                if ($isunknown(ready[i]))  begin unknown_outputs++; report(i, "ready"); end
            end
            #2;
        end
    end

    task automatic report(input int i, input string name);
`ifdef SEQ_RESET_DEBUG
        $display("%t scenario %0d: %s unknown", $realtime, i, name);
`endif
    endtask

    // A scenario whose known outputs are not those of the state it was written for has checked
    // nothing there, so the test stops without a result. Unknown outputs are counted above.
    task automatic expect_state(input int i, input logic p, input logic f, input logic r, input string where);
        if (!$isunknown({pwr_on[i], fast[i], ready[i]}) && {pwr_on[i], fast[i], ready[i]} !== {p, f, r}) begin
            $display("seq_reset_tb: scenario %0d %s: outputs %b%b%b, expected %b%b%b", i, where,
                     pwr_on[i], fast[i], ready[i], p, f, r);
            $finish;
        end
    endtask

    // reset asserted at 1 ns, after the processes have started, so the registers see pwr_on fall
    task automatic assert_reset(input int i, input logic enable);
        #1 rst_n[i] = 1'b0; en[i] = enable;
        checking[i] = 1'b1;
    endtask

    // SCENARIOS
    // 0: clock running, en low through reset and after it, then a wake
    initial begin
        assert_reset(0, 1'b0);
        #40 expect_state(0, 0, 0, 0, "in reset");
        rst_n[0] = 1'b1;
        #50 expect_state(0, 0, 0, 0, "asleep");
        en[0] = 1'b1;
        #2 expect_state(0, 1, 1, 0, "waking");
        #100 expect_state(0, 1, 0, 1, "awake");
        en[0] = 1'b0;
        #20 expect_state(0, 0, 0, 0, "asleep again");
        finished++;
    end

    // 1: clock running, en high through reset, so the wake starts as reset is released
    initial begin
        assert_reset(1, 1'b1);
        #40 expect_state(1, 0, 0, 0, "in reset");
        rst_n[1] = 1'b1;
        #2 expect_state(1, 1, 1, 0, "waking");
        #100 expect_state(1, 1, 0, 1, "awake");
        finished++;
    end

    // 2: clock stopped low through reset and release with en high, then started
    initial begin
        assert_reset(2, 1'b1);
        #40 expect_state(2, 0, 0, 0, "in reset");
        rst_n[2] = 1'b1;
        #60 expect_state(2, 1, 1, 0, "awake, clock stopped");
        running[2] = 1'b1;
        #100 expect_state(2, 1, 0, 1, "awake");
        finished++;
    end

    // 3: the same with the clock stopped high
    initial begin
        assert_reset(3, 1'b1);
        #40 expect_state(3, 0, 0, 0, "in reset");
        rst_n[3] = 1'b1;
        #60 expect_state(3, 1, 1, 0, "awake, clock stopped");
        running[3] = 1'b1;
        #100 expect_state(3, 1, 0, 1, "awake");
        finished++;
    end

    // 4: awake and ready, then the clock stops, reset comes and goes with en high, the clock restarts
    initial begin
        assert_reset(4, 1'b1);
        #40 rst_n[4] = 1'b1;
        #100 expect_state(4, 1, 0, 1, "awake");
        running[4] = 1'b0;
        #20 rst_n[4] = 1'b0;
        #2 expect_state(4, 0, 0, 0, "in reset, clock stopped");
        #30 rst_n[4] = 1'b1;
        #2 expect_state(4, 1, 1, 0, "waking, clock stopped");
        #40 running[4] = 1'b1;
        #100 expect_state(4, 1, 0, 1, "awake");
        finished++;
    end

    // 5: en released while the clock is stopped, reset asserted then and the clock restarted asleep
    initial begin
        assert_reset(5, 1'b0);
        #30 rst_n[5] = 1'b1;
        #20 running[5] = 1'b0;
        #20 expect_state(5, 0, 0, 0, "asleep, clock stopped");
        en[5] = 1'b1;
        #2 expect_state(5, 1, 1, 0, "waking, clock stopped");
        #20 rst_n[5] = 1'b0;
        #20 running[5] = 1'b1;
        #40 expect_state(5, 0, 0, 0, "in reset, clock running");
        rst_n[5] = 1'b1;
        #100 expect_state(5, 1, 0, 1, "awake");
        finished++;
    end

`ifdef GATE_LEVEL
    // Reset low from the declarations on, so pwr_on never falls. The kit cells' clears are levels
    // and clear the gate netlist all the same; the RTL's are edges, so it is left out there.
    logic quiet_clk = 1'b0, quiet_rst_n = 1'b0, quiet_en = 1'b1;
    logic quiet_pwr_on, quiet_fast, quiet_ready;
    int quiet_unknown = 0;

    always #5 quiet_clk = ~quiet_clk;

    akela_seq dut_quiet (.clk(quiet_clk), .rst_n(quiet_rst_n), .en(quiet_en), .fast_cycles(4'd3),
                         .pwr_on(quiet_pwr_on), .fast(quiet_fast), .ready(quiet_ready));

    initial begin
        #0.5;
        repeat (100) begin
            quiet_unknown += $isunknown(quiet_pwr_on) + $isunknown(quiet_fast) + $isunknown(quiet_ready);
            #2;
        end
    end

    initial begin
        #40 quiet_expect(3'b000, "in reset");
        quiet_rst_n = 1'b1;
        #100 quiet_expect(3'b101, "awake");
    end

    task automatic quiet_expect(input logic [2:0] state, input string where);
        if (!$isunknown({quiet_pwr_on, quiet_fast, quiet_ready}) && {quiet_pwr_on, quiet_fast, quiet_ready} !== state) begin
            $display("seq_reset_tb: reset from the start, %s: outputs %b%b%b", where,
                     quiet_pwr_on, quiet_fast, quiet_ready);
            $finish;
        end
    endtask
`else
    int quiet_unknown = 0;
`endif

    // RESULT
    initial begin
        wait (finished == SCENARIOS);
        #10;
        $display("unknown_outputs = %0d", unknown_outputs + quiet_unknown);
        $finish(0);
    end

    initial begin
        #5000;
        $display("seq_reset_tb: %0d of %0d scenarios finished", finished, SCENARIOS);
        $finish;
    end
endmodule
