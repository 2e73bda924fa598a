// Mode and wake sequencer of the LNA.
`timescale 1ns / 1ps
module sequencer #(
    parameter BIAS_WAIT = 1                     // cycles of bias before the slices
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       wake,
    input  wire [1:0] mode,
    output wire       bias_en,
    output reg  [2:0] slice_en,
    output reg  [1:0] lg,
    output wire       ready
);

    // STATES
    localparam [1:0] POWER_DOWN = 2'd0,
                     BIAS       = 2'd1,
                     AWAKE      = 2'd2,
                     SHUTDOWN   = 2'd3;

    // COUNTER LOADS
    // The bias wait runs from the edge where the synchronised wake appears and the hold
    // is set, so BIAS lasts one cycle less than BIAS_WAIT and is skipped for a wait of
    // one. A wait below one cycle is taken as one cycle.
    localparam integer WIDTH         = BIAS_WAIT > 1 ? $clog2(BIAS_WAIT) : 1;
    localparam integer BIAS_LOAD     = BIAS_WAIT > 1 ? BIAS_WAIT - 2 : 0;
    localparam integer SHUTDOWN_LOAD = BIAS_WAIT > 1 ? BIAS_WAIT - 1 : 0;

    reg  [1:0]       state;
    reg  [WIDTH-1:0] count;
    reg              hold;
    reg              wake_meta;
    reg              wake_sync;
    reg  [4:0]       target;                    // {slice_en, lg} of the mode

    wire [4:0] enables = {slice_en, lg};
    wire       covered = (enables & target) == target;

    // OUTPUTS
    // bias_en is gated by rst_n so that reset clears it while wake is still high.
    assign bias_en = rst_n & (wake | hold);
    assign ready   = enables == target;

    // MODE TABLE
    // mode is taken as synchronous to clk and is not synchronised.
    always @* begin
        case (mode)
            2'd0:    target = 5'b111_00;
            2'd1:    target = 5'b011_10;
            default: target = 5'b001_01;
        endcase
    end

    // SYNCHRONISER
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
        end else begin
            wake_meta <= wake;
            wake_sync <= wake_meta;
        end
    end

    // SEQUENCE
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= POWER_DOWN;
            count    <= {WIDTH{1'b0}};
            hold     <= 1'b0;
            slice_en <= 3'b000;
            lg       <= 2'b00;
        end else begin
            case (state)
                POWER_DOWN, SHUTDOWN: begin
                    if (wake_sync) begin
                        hold <= 1'b1;
                        if (BIAS_WAIT > 1) begin
                            state <= BIAS;
                            count <= BIAS_LOAD[WIDTH-1:0];
                        end else begin
                            state          <= AWAKE;
                            {slice_en, lg} <= target;
                        end
                    end else if (state == SHUTDOWN && count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        // The hold samples the first synchroniser stage beside the
                        // second, so the bias is held from the edge where the synchronised
                        // wake appears, and a wake already in the synchroniser when a
                        // shutdown ends keeps it. A wake that falls right after its sampling
                        // edge still gets the full bias wait before the slices.
                        state <= POWER_DOWN;
                        hold  <= wake_meta;
                    end
                end

                BIAS: begin
                    if (!wake_sync) begin
                        state <= POWER_DOWN;
                        hold  <= wake_meta;
                    end else if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        state          <= AWAKE;
                        {slice_en, lg} <= target;
                    end
                end

                AWAKE: begin
                    if (!wake_sync) begin
                        state          <= SHUTDOWN;
                        count          <= SHUTDOWN_LOAD[WIDTH-1:0];
                        {slice_en, lg} <= 5'b000_00;
                    end else if (covered) begin
                        {slice_en, lg} <= target;
                    end else begin
                        // make before break
                        {slice_en, lg} <= enables | target;
                    end
                end
            endcase
        end
    end

endmodule
