`timescale 1ns/1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       ts,
    output logic       sb,
    output logic       cen,
    output logic [9:0] up_n,
    output logic [9:0] dn,
    output logic [9:0] dout,
    output logic       eoc
);

    localparam logic [3:0] LAST_STEP = 4'd12;

    // plate drive patterns (bit 9 is the 8 Cu MSB plate)
    localparam logic [9:0] TRACK_UP_N = 10'b1111011111;
    localparam logic [9:0] TRACK_DN   = 10'b0000011111;
    localparam logic [9:0] MSB_TRIAL  = 10'b1000000000;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [3:0] step;
    logic [3:0] next_step;
    logic [9:0] trial;
    logic [9:0] pointer;
    logic [9:0] decided;
    logic [9:0] next_trial;
    logic       primed;

    // reset asserts at once and releases on a falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // bit decision and next trial
    assign next_step  = (step == LAST_STEP) ? 4'd0 : step + 4'd1;
    assign decided    = comp ? (trial & ~pointer) : trial;
    assign next_trial = decided | (pointer >> 1);

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step    <= LAST_STEP;
            trial   <= '0;
            pointer <= '0;
            primed  <= 1'b0;
            ts      <= 1'b1;
            cen     <= 1'b0;
            up_n    <= TRACK_UP_N;
            dn      <= TRACK_DN;
            dout    <= '0;
            eoc     <= 1'b0;
        end else begin
            step <= next_step;
            eoc  <= 1'b0;

            // comparator clock enable, for the ten rises that decide a bit
            cen <= (next_step >= 4'd3);

            case (next_step)
                4'd0: begin
                    if (primed) begin
                        dout <= decided;
                        eoc  <= 1'b1;
                    end
                    ts      <= 1'b1;
                    up_n    <= TRACK_UP_N;
                    dn      <= TRACK_DN;
                    trial   <= '0;
                    pointer <= '0;
                end

                4'd1: ;

                4'd2: ts <= 1'b0;

                4'd3: begin
                    trial   <= MSB_TRIAL;
                    pointer <= MSB_TRIAL;
                    up_n    <= ~MSB_TRIAL;
                    dn      <= ~MSB_TRIAL;
                    primed  <= 1'b1;
                end

                default: begin
                    trial   <= next_trial;
                    pointer <= pointer >> 1;
                    up_n    <= ~next_trial;
                    dn      <= ~next_trial;
                end
            endcase
        end
    end

    // sampling gates, rise 1 to rise 3
    // Reset holds the tracking state, so the arrays and VCM rest where every frame leaves them and the
    // first frame after reset draws no charge from VCM.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            sb <= 1'b1;
        else
            sb <= (step == 4'd0) || (step == 4'd1) || (step == LAST_STEP && !primed);
    end

endmodule
