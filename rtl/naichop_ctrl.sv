// ----------------------------------------------------------------------------
// naichop_ctrl.sv  chop phases and start-up trim search
// ----------------------------------------------------------------------------

module naichop_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    output logic       ph,
    output logic       pq,
    output logic       cal,
    output logic [4:0] trim,
    output logic       strobe,
    output logic       dump,
    output logic       done
);

    // Reset synchronizer
    logic [1:0] rst_sync;
    logic       rst_q_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst_q_n = rst_sync[1];

    // Divider and chop phases
    // The low two bits of the step counter are the divider, so a step always
    // holds exactly eight chop periods and starts on a rising PH edge.
    logic [4:0] count;

    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) count <= 5'd0;
        else          count <= count + 5'd1;

    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) begin
            ph <= 1'b0;
            pq <= 1'b0;
        end else begin
            ph <= (count[1:0] == 2'd1) | (count[1:0] == 2'd2);
            pq <= ph;
        end

    // Strobe
    // Raised on the falling clock edge 135 degrees after the last rising PH edge
    // of a step, where the quadrature ripple crosses zero, and held for one
    // clock period.
    logic last_edge;

    assign last_edge = cal & (count == 5'd31);

    always_ff @(negedge clk or negedge rst_q_n)
        if (!rst_q_n)       strobe <= 1'b0;
        else if (last_edge) strobe <= 1'b1;
        else                strobe <= 1'b0;

    // Quadrature integrator dump
    // Released on the falling edge eight clocks before the strobe, so the
    // comparator reads the quadrature current integrated over exactly two
    // chop periods, and set again one clock after the strobe.
    always_ff @(negedge clk or negedge rst_q_n)
        if (!rst_q_n) dump <= 1'b1;
        else          dump <= ~(cal & (count >= 5'd23));

    // Successive approximation
    logic [2:0] bit_index;

    always_ff @(posedge clk or negedge rst_q_n)
        if (!rst_q_n) begin
            cal       <= 1'b0;
            done      <= 1'b0;
            trim      <= 5'd16;
            bit_index <= 3'd4;
        end else if (!cal && !done) begin
            if (cal_en && count == 5'd0) cal <= 1'b1;
        end else if (cal && count == 5'd0) begin
            // Decision: keep the trial bit while the band-pass still leads
            // (f0 above the chop frequency), since more capacitance lowers f0.
            trim[bit_index] <= cmp;
            if (bit_index == 3'd0) begin
                cal  <= 1'b0;
                done <= 1'b1;
            end else begin
                trim[bit_index - 3'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
            end
        end

endmodule
