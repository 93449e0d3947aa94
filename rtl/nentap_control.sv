`timescale 1ns/1ps

module nentap_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       mode,
    input  logic [1:0] sel,
    input  logic       chop,
    output logic [3:0] mux_on,
    output logic       force_on,
    output logic       drive_on,
    output logic       ground_on,
    output logic       sleep,
    output logic       chop1,
    output logic       chop2
);

    localparam logic [2:0] GAP_LAST = 3'd7;

    // chop clock is clk/64, each phase high for 31 clocks with one clock of both low at each change
    localparam logic [5:0] PHASE1_LAST = 6'd30;
    localparam logic [5:0] PHASE2_FIRST = 6'd32;
    localparam logic [5:0] PHASE2_LAST = 6'd62;

    localparam logic [1:0] STEADY = 2'd0;
    localparam logic [1:0] GAP    = 2'd1;
    localparam logic [1:0] ENABLE = 2'd2;

    // request word {valid, en, mode, sel}, idle code has valid low
    localparam logic [4:0] IDLE = 5'b00000;

    // synchronised word {en, chop, mode, sel}
    logic [4:0] sync_first;
    logic [4:0] sync_second;
    logic [4:0] sample;
    logic [1:0] filled;
    logic [4:0] request;
    logic       chop_request;
    logic [4:0] target;
    logic [1:0] state;
    logic [2:0] count;
    logic [5:0] phase;

    logic change;
    logic chopping;
    logic [5:0] phase_next;

    // word synchroniser and acceptance
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first   <= 5'b00000;
            sync_second  <= 5'b00000;
            sample       <= 5'b00000;
            filled       <= 2'b00;
            request      <= IDLE;
            chop_request <= 1'b0;
        end else begin
            sync_first  <= {en, chop, mode, sel};
            sync_second <= sync_first;
            sample      <= sync_second;
            filled      <= {filled[0], 1'b1};
            // the reset contents of the synchroniser are never accepted. mode and sel are
            // cleared with en low, so that they cannot restart the gap in power-down. chop is
            // accepted beside the request, so that a change of chop alone never runs the gap
            if (filled[1] && sync_second == sample) begin
                request <= {1'b1, sync_second[4], sync_second[2:0] & {3{sync_second[4]}}};
                chop_request <= sync_second[4] && sync_second[3] && !sync_second[2];
            end
        end
    end

    assign change = request[4] && request != target;

    // break-before-make sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            target    <= IDLE;
            state     <= STEADY;
            count     <= 3'd0;
            mux_on    <= 4'b0000;
            force_on  <= 1'b0;
            drive_on  <= 1'b0;
            ground_on <= 1'b0;
            sleep     <= 1'b1;
        end else if (change) begin
            // open every gate and restart the gap, waking the bias for en high
            target   <= request;
            state    <= GAP;
            count    <= 3'd0;
            mux_on   <= 4'b0000;
            force_on <= 1'b0;
            if (request[2] || !request[3])
                drive_on <= 1'b0;
            if (request[3])
                sleep <= 1'b0;
        end else begin
            case (state)
                GAP: begin
                    if (count == GAP_LAST) begin
                        ground_on <= target[3] && !target[2];
                        sleep     <= !target[3];
                        state     <= target[3] ? ENABLE : STEADY;
                    end else begin
                        count <= count + 3'd1;
                    end
                end
                ENABLE: begin
                    if (target[2])
                        force_on <= 1'b1;
                    else
                        drive_on <= 1'b1;
                    mux_on <= 4'b0001 << target[1:0];
                    state  <= STEADY;
                end
                default: state <= STEADY;
            endcase
        end
    end

    // chop divider, only in an applied measure configuration
    assign chopping = chop_request && !change && state == STEADY && target[3] && !target[2];
    assign phase_next = phase + 6'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= 6'd0;
            chop1 <= 1'b1;
            chop2 <= 1'b0;
        end else if (chopping) begin
            phase <= phase_next;
            chop1 <= phase_next <= PHASE1_LAST;
            chop2 <= phase_next >= PHASE2_FIRST && phase_next <= PHASE2_LAST;
        end else begin
            // back to phase 1 at rest, through one clock of both low when leaving phase 2
            phase <= 6'd0;
            chop1 <= !chop2;
            chop2 <= 1'b0;
        end
    end

endmodule
