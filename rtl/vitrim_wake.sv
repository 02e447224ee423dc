// Wake controller for the vitrim macro.
// It enables the macro on en_req, waits for the bias-good flag ok, and then times the
// precharge and fast-settle phases and the ready flag from the 32.768 kHz chip clock.
// All phases count from the first synchronised clock edge that sees ok, so a slow analog
// start-up shifts the whole sequence instead of eating into it.
`timescale 1ns / 1ps

module vitrim_wake #(
    // pre: the precharge settles A1 within 50 us (tau = 1 MOhm x 2.3 pF), so 3 cycles are enough;
    // fast: the DC loop must build vx to I_dc x 250 MOhm (0.23 V for 0.9 nA) while fast, since what
    // is left when fast ends decays at the 10 Hz cutoff; 49 cycles after pre end it 0.3 ms before
    // the 2 ms settling limit (7 and 33 left 0.79 ms, 32 mV short at ss_cold, review case V2)
    parameter int PRE_CYCLES   = 3,   // 0.092 ms of precharge
    parameter int FAST_CYCLES  = 52,  // 1.587 ms of fast settle, counted from the start of pre
    parameter int READY_CYCLES = 66   // 2.014 ms to ready
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en_req,
    input  logic ok,
    output logic en,
    output logic pre,
    output logic fast,
    output logic ready
);

    localparam int CountWidth = $clog2(READY_CYCLES + 1);

    logic [1:0] ok_sync;
    logic [CountWidth-1:0] count;
    logic ok_seen;

    // ok comes from the analog domain; the synchroniser empties while en_req is low, so a short
    // dip of en_req leaves no old ok behind to restart pre and fast for an edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ok_sync <= 2'b00;
        end else if (!en_req) begin
            ok_sync <= 2'b00;
        end else begin
            ok_sync <= {ok_sync[0], ok & en};
        end
    end

    assign ok_seen = ok_sync[1];

    // phase counter, held at zero until ok and saturating at ready
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
        end else if (!en_req || !ok_seen) begin
            count <= '0;
        end else if (count != CountWidth'(READY_CYCLES)) begin
            count <= count + 1'b1;
        end
    end

    // registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en    <= 1'b0;
            pre   <= 1'b0;
            fast  <= 1'b0;
            ready <= 1'b0;
        end else begin
            en    <= en_req;
            pre   <= en_req && ok_seen && (count < CountWidth'(PRE_CYCLES));
            fast  <= en_req && ok_seen && (count < CountWidth'(FAST_CYCLES));
            ready <= en_req && ok_seen && (count == CountWidth'(READY_CYCLES));
        end
    end

endmodule
