// Conversion sequence and wake-up trim search of the HurryWake SAR ADC.
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       pd,          // asynchronous, active high
    input  logic       bias_ready,
    input  logic       comp,        // 1: top plate above vcm
    output logic       track,       // bottom-plate TGs on
    output logic       topsw_open,  // top-plate switch open
    output logic       dac_off,     // reference switches released
    output logic [9:0] dac,
    output logic       comp_en,
    output logic [5:0] trim,
    output logic [9:0] data,
    output logic       valid,
    output logic       ready        // trim done; its inverse enables the half-step cap
);

    localparam logic [5:0] TRIM_MID = 6'd32;

    typedef enum logic [1:0] {
        IDLE,
        TRIM,
        CONVERT
    } state_t;

    // CLOCK GATE AND RESET SYNCHRONISER
    logic gated_clk;
    logic async_reset;
    logic [1:0] sync;
    logic rst_n;

    sar_clock_gate clock_gate (
        .clk       (clk),
        .enable    (~pd),
        .gated_clk (gated_clk)
    );
    assign async_reset = pd | ~bias_ready;

    always_ff @(posedge gated_clk or posedge async_reset) begin
        if (async_reset) sync <= 2'b00;
        else             sync <= {sync[0], 1'b1};
    end

    assign rst_n = sync[1];

    // SEQUENCER
    state_t     state;
    logic [3:0] cycle;
    logic [9:0] result;

    // Every output resets to 0, the level that the clamped logic rail gives in power-down, so
    // trim is loaded with its mid code in IDLE rather than in reset.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            cycle      <= 4'd0;
            result     <= 10'd0;
            track      <= 1'b0;
            topsw_open <= 1'b0;
            dac_off    <= 1'b0;
            dac        <= 10'd0;
            comp_en    <= 1'b0;
            trim       <= 6'd0;
            data       <= 10'd0;
            valid      <= 1'b0;
            ready      <= 1'b0;
        end else begin
            cycle <= cycle + 4'd1;

            case (state)
                // The top-plate switch opens once, as at sampling, so its
                // charge injection is trimmed out with the comparator offset.
                IDLE: begin
                    state      <= TRIM;
                    cycle      <= 4'd1;
                    topsw_open <= 1'b1;
                    trim       <= TRIM_MID;
                end

                // cycle 1 settles, cycles 2 to 7 decide trim bits 5 to 0
                TRIM: begin
                    if (cycle == 4'd1) begin
                        comp_en <= 1'b1;
                    end else begin
                        logic [2:0] bit_index;
                        bit_index = 3'(4'd7 - cycle);
                        if (!comp) trim[bit_index] <= 1'b0;
                        if (bit_index != 3'd0) begin
                            trim[bit_index - 3'd1] <= 1'b1;
                        end else begin
                            state     <= CONVERT;
                            cycle     <= 4'd0;
                            comp_en   <= 1'b0;
                            ready      <= 1'b1;
                            topsw_open <= 1'b0;
                            track      <= 1'b1;
                            dac_off    <= 1'b1;
                        end
                    end
                end

                CONVERT: begin
                    valid <= 1'b0;

                    // sampling instant: the sampler opens the top plate first
                    if (cycle == 4'd3) begin
                        track      <= 1'b0;
                        topsw_open <= 1'b1;
                        dac_off    <= 1'b0;
                        result  <= 10'b10_0000_0000;
                        dac     <= 10'b10_0000_0000;
                        comp_en <= 1'b1;
                    end

                    // decisions, MSB first; comp = 1 means the DAC is above vin
                    if (cycle >= 4'd4 && cycle <= 4'd13) begin
                        logic [3:0] bit_index;
                        logic [9:0] next;
                        bit_index = 4'd13 - cycle;
                        next = result;
                        if (comp) next[bit_index] = 1'b0;
                        if (bit_index != 4'd0) begin
                            next[bit_index - 4'd1] = 1'b1;
                        end else begin
                            comp_en <= 1'b0;
                            data    <= next;
                            valid   <= 1'b1;
                        end
                        result <= next;
                        dac    <= next;
                    end

                    // array reset: bottom plates to ground, top plate to vcm
                    if (cycle == 4'd14) begin
                        topsw_open <= 1'b0;
                        dac        <= 10'd0;
                    end

                    if (cycle == 4'd15) begin
                        track   <= 1'b1;
                        dac_off <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

// Latch-based clock gate: the enable passes while clk is low and is held while it is high,
// so an asynchronous pd never cuts a clock pulse short. Synthesis takes the kit's cell.
module sar_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 kit_cell (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;
`endif

endmodule
