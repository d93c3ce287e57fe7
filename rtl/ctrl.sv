// Filter control: enable and range synchronisers, bias enable and the integrator reset.
// EN low clears every register at once, so the bias stops and the integrators are held in
// reset without a clock. After EN rises the bias starts with the second synchroniser stage,
// and rst is released 16 clock cycles later, once the bias has settled.

module ctrl (
    input  logic clk,
    input  logic en,
    input  logic range_in,
    output logic bias_en,
    output logic bias_enb,
    output logic rst,
    output logic range_q,
    output logic range_qb
);

    logic       en_meta;
    logic       en_sync;
    logic       range_meta;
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
            count <= 4'd0;
            rst   <= 1'b1;
        end else if (en_sync && rst) begin
            count <= count + 4'd1;
            if (count == 4'd15) rst <= 1'b0;
        end
    end

    assign bias_en  = en_sync;
    assign bias_enb = ~en_sync;
    assign range_qb = ~range_q;

endmodule
