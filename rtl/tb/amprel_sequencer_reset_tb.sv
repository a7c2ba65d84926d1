`timescale 1ns / 1ps

module amprel_sequencer_reset_tb;

    localparam int CASES = 6;
    localparam real PERIOD = 8.0;

    // one sequencer for each case, every one from power-up
    // 0: EN_RANGE low   1: EN_RANGE high   2: WAKE_LOAD high
    // 3: a window with READY high   4: a window still counting the preset   5: a write strobe
    logic             clk;
    logic [CASES-1:0] rst_n;
    logic [CASES-1:0] en_range;
    logic [CASES-1:0] wake_load;
    logic [7:0]       wake_cycles;
    logic [CASES-1:0] mask;
    logic [CASES-1:0] ldo_en;
    logic [CASES-1:0] stop_en;
    logic [CASES-1:0] ready;

    int checks = 0;
    int unknown_outputs = 0;
    int high_outputs = 0;

    for (genvar index = 0; index < CASES; index++) begin : dut
        amprel_sequencer sequencer (
            .clk, .rst_n(rst_n[index]), .en_range(en_range[index]), .wake_load(wake_load[index]),
            .wake_cycles, .mask(mask[index]), .ldo_en(ldo_en[index]), .stop_en(stop_en[index]),
            .ready(ready[index])
        );

        // The chain's mask latch with an idle shaper follows STOP_EN and is cleared while RST_N or
        // LDO_EN is low, so it is known during a reset whatever the sequencer's outputs are.
        assign mask[index] = rst_n[index] & ldo_en[index] & stop_en[index];
    end

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input string phase);
        for (int index = 0; index < CASES; index++) begin
            automatic logic [2:0] outputs = {ldo_en[index], stop_en[index], ready[index]};
            for (int bit_index = 0; bit_index < 3; bit_index++) begin
                checks++;
                if ($isunknown(outputs[bit_index])) unknown_outputs++;
                else if (outputs[bit_index]) high_outputs++;
            end
            if ($isunknown(outputs)) $display("case %0d %s: LDO_EN STOP_EN READY = %b", index, phase, outputs);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic release_reset(input string phase);
        rst_n = '1;
        en_range = '0;
        wake_load = '0;
        cycles(3);
        check(phase);
    endtask

    // Inputs stay unknown for the first nanosecond, as at power-up, and every later change is a
    // real edge, so the edge-triggered clears of the RTL see it as the flip-flops would.
    initial begin
        #1;
        clk = 1'b0;
        rst_n = '0;
        en_range = CASES'(1 << 1);
        wake_load = CASES'(1 << 2);
        wake_cycles = 8'd5;
        cycles(4);
        check("in the power-up reset");

        // release, then bring cases 3 to 5 into their state
        release_reset("after the power-up reset");
        wake_load[3] = 1'b1;
        cycles(6);
        wake_load = '0;
        cycles(3);
        en_range[3] = 1'b1;
        en_range[4] = 1'b1;
        wake_load[5] = 1'b1;
        cycles(4);
        if (ready[3] !== 1'b0 || stop_en[4] !== 1'b0) begin
            $display("case 3 or 4 ended its count too early");
            $finish;
        end
        cycles(8);
        if (ready[3] !== 1'b1 || ldo_en[4] !== 1'b1) begin
            $display("case 3 has no READY or case 4 no LDO_EN before the reset");
            $finish;
        end

        // second reset, EN_RANGE high in cases 1, 3 and 4, WAKE_LOAD high in case 5
        en_range[1] = 1'b1;
        #(PERIOD * 0.37);
        rst_n = '0;
        cycles(3);
        check("in the second reset");
        release_reset("after the second reset");

        $display("checks = %0d", checks);
        $display("high_outputs = %0d", high_outputs);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
