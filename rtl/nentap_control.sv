`timescale 1ns/1ps

module nentap_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       mode,
    input  logic [1:0] sel,
    output logic [3:0] mux_on,
    output logic       force_on,
    output logic       drive_on,
    output logic       ground_on,
    output logic       sleep
);

    localparam logic [2:0] GAP_LAST = 3'd7;

    localparam logic [1:0] STEADY = 2'd0;
    localparam logic [1:0] GAP    = 2'd1;
    localparam logic [1:0] ENABLE = 2'd2;

    // request word {valid, en, mode, sel}, idle code has valid low
    localparam logic [4:0] IDLE = 5'b00000;

    logic [3:0] sync_first;
    logic [3:0] sync_second;
    logic [3:0] sample;
    logic [1:0] filled;
    logic [4:0] request;
    logic [4:0] target;
    logic [1:0] state;
    logic [2:0] count;

    logic change;

    // word synchroniser and acceptance
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first  <= 4'b0000;
            sync_second <= 4'b0000;
            sample      <= 4'b0000;
            filled      <= 2'b00;
            request     <= IDLE;
        end else begin
            sync_first  <= {en, mode, sel};
            sync_second <= sync_first;
            sample      <= sync_second;
            filled      <= {filled[0], 1'b1};
            // the reset contents of the synchroniser are never accepted. mode and sel are
            // cleared with en low, so that they cannot restart the gap in power-down
            if (filled[1] && sync_second == sample)
                request <= {1'b1, sync_second[3], sync_second[2:0] & {3{sync_second[3]}}};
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

endmodule
