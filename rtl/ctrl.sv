// Filter control: enable and range synchronisers, bias enable, output clamps and integrator reset.
// EN low clears every register at once, so the bias stops, the outputs are clamped to VCM and the
// integrators are held in reset without a clock. After EN rises the bias starts with the second
// synchroniser stage, the clamps open on the eighth counted edge once the amplifiers have settled in
// reset, and rst is released on the sixteenth. A RANGE change clears the integrators for
// the one cycle in which the bias and the clock change, so that the ladder restarts from VCM
// instead of ringing from the other range's state.

module ctrl (
    input  logic clk,
    input  logic en,
    input  logic range_in,
    output logic bias_en,
    output logic hold,
    output logic holdb,
    output logic rst,
    output logic rstb,
    output logic range_q,
    output logic range_qb
);

    localparam logic [3:0] LAST_COUNT = 4'd15;
    localparam logic [3:0] HOLD_COUNT = 4'd7;

    logic       en_meta;
    logic       en_sync;
    logic       range_meta;
    logic       counting;
    logic [3:0] count;

    // synchronisers
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta    <= 1'b0;
            en_sync    <= 1'b0;
            range_meta <= 1'b0;
            range_q    <= 1'b0;
        end else begin
            en_meta    <= 1'b1;
            en_sync    <= en_meta;
            range_meta <= range_in;
            range_q    <= range_meta;
        end
    end

    // reset count
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            count    <= 4'd0;
            counting <= 1'b1;
        end else if (en_sync && counting) begin
            count <= count + 4'd1;
            if (count == LAST_COUNT) counting <= 1'b0;
        end
    end

    // Clamps, and reset for the count or one cycle at a range change. While clamped, an amplifier's
    // first stage slews its output node at only a few tens of mV/us, so the clamps stay on for half
    // the count. Opened on the first counted edge they let VOUT jump 115 mV at ss_cold.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            hold <= 1'b1;
            rst  <= 1'b1;
        end else begin
            if (en_sync && counting && count == HOLD_COUNT) hold <= 1'b0;
            rst <= (counting && !(en_sync && count == LAST_COUNT)) || (range_meta != range_q);
        end
    end

    assign bias_en  = en_sync;
    assign holdb    = ~hold;
    assign rstb     = ~rst;
    assign range_qb = ~range_q;

endmodule
