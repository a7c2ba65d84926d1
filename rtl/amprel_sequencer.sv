module amprel_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en_range,
    input  logic       wake_load,
    input  logic [7:0] wake_cycles,
    input  logic       mask,
    output logic       ldo_en,
    output logic       stop_en,
    output logic       ready
);

    localparam int DELAY_STAGES = 5;

    logic       clk_gated;
    logic       clk_range;
    logic       clk_load;
    logic       load_hold;

    logic       range_clear_n;
    logic [1:0] range_sync;
    logic       chain_on;
    logic [7:0] cycle_count;
    logic [7:0] next_count;
    logic       wake_done;
    logic [DELAY_STAGES:0] ready_delayed;

    logic       load_clear_n;
    logic       gate_clear_n;
    logic [1:0] load_sync;
    logic       load_armed;
    logic       load_done;
    logic [7:0] wake_shadow;
    logic [7:0] wake_count;

    // clock gates
    // Static gates only, so clk toggles a single input pin in power-down. Either
    // enable may rise at any phase of clk, and the first gated edge can then be a
    // runt, so only the synchroniser flip-flops may see a changed input on it.
    (* keep *) sky130_fd_sc_hd__o31a_1 clock_gate (
        .A1(en_range), .A2(wake_load), .A3(load_hold), .B1(clk), .X(clk_gated)
    );
    (* keep *) sky130_fd_sc_hd__and2_1 range_gate (
        .A(en_range), .B(clk_gated), .X(clk_range)
    );
    (* keep *) sky130_fd_sc_hd__o21a_1 load_gate (
        .A1(wake_load), .A2(load_hold), .B1(clk_gated), .X(clk_load)
    );

    // wake sequence
    assign range_clear_n = en_range & rst_n;
    assign next_count = cycle_count + 8'd1;

    always_ff @(posedge clk_range or negedge range_clear_n) begin
        if (!range_clear_n) begin
            range_sync  <= '0;
            cycle_count <= '0;
            wake_done   <= 1'b0;
        end else begin
            range_sync <= {range_sync[0], 1'b1};
            if (chain_on && !wake_done) begin
                cycle_count <= next_count;
                wake_done   <= next_count == wake_count;
            end
        end
    end

    assign chain_on = range_sync[1];
    assign stop_en = wake_done;

    // end of a window
    // Nothing below may wait for clk, because the clock gate closes with EN_RANGE.
    // READY is the mask that amprel_stop returns. The mask opens only once STOP_EN
    // is high and the shaper is idle, so READY waits for a chain that is still
    // settling when the count is short. READY rises with the mask and falls a
    // delay line after it, so it is high whenever STOP can be.
    // LDO_EN is held by READY, because a chain powered down first holds the shaper
    // active and the mask would never close.
    // clkdlybuf4s50 is used because the 0.5 um PMOS of dlygate4sd3 has a model
    // bin with negative Dsub and Pclm at ss, which stops ngspice.
    assign ready_delayed[0] = mask;

    for (genvar stage = 0; stage < DELAY_STAGES; stage++) begin : ready_delay
        (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 delay (
            .A(ready_delayed[stage]), .X(ready_delayed[stage + 1])
        );
    end

    assign ready = mask | ready_delayed[DELAY_STAGES];
    assign ldo_en = chain_on | ready;

    // wake count write
    // wake_load must stay high for at least four clk cycles, and low for at least
    // two between strobes. A shorter strobe writes either the whole count or nothing.
    assign load_clear_n = wake_load & rst_n;
    assign gate_clear_n = rst_n & (wake_load | load_hold);

    always_ff @(posedge clk_load or negedge load_clear_n) begin
        if (!load_clear_n) load_sync <= '0;
        else load_sync <= {load_sync[0], 1'b1};
    end

    // armed and done are not cleared by wake_load itself, so the count write
    // never races the end of the strobe. They clear once the load gate has closed.
    always_ff @(posedge clk_load or negedge gate_clear_n) begin
        if (!gate_clear_n) begin
            load_armed <= 1'b0;
            load_done  <= 1'b0;
        end else begin
            load_armed <= load_sync[1];
            load_done  <= load_armed;
        end
    end

    always_ff @(posedge clk_load) begin
        if (load_sync[1] && !load_armed) wake_shadow <= wake_cycles;
    end

    always_ff @(posedge clk_load or negedge rst_n) begin
        if (!rst_n) wake_count <= 8'd200;
        else if (load_armed && !load_done) wake_count <= wake_shadow;
    end

    // load_hold keeps the gate open until the first clk fall after the end of the
    // strobe, so only the first gated pulse of a strobe can ever be cut short.
    always_ff @(negedge clk_load or negedge rst_n) begin
        if (!rst_n) load_hold <= 1'b0;
        else load_hold <= wake_load;
    end

endmodule
