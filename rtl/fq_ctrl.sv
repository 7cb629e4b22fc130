// ----------------------------------------------------------------------------
// fq_ctrl.sv -- phase word decode and DC test sequencer
// ----------------------------------------------------------------------------

module fq_ctrl (
    input  logic [5:0] p,
    input  logic       test,
    input  logic       tck,
    input  logic       rst_n,
    output logic [7:0] code,
    output logic       swap,
    output logic       poli,
    output logic       polq,
    output logic       monen,
    output logic       moni,
    output logic       monq
);

    // phase word fields
    logic [1:0] quadrant;
    logic       half;
    logic [2:0] pair;

    assign quadrant = p[5:4];
    assign half     = p[3];
    assign pair     = p[2:0];

    // test step counter
    logic [3:0] step;

    always_ff @(posedge tck or negedge rst_n) begin
        if (!rst_n)
            step <= 4'd0;
        else if (test)
            step <= step + 4'd1;
    end

    // pair select
    logic [2:0] selected;

    always_comb begin
        if (test)
            selected = step[2:0];
        else if (half)
            selected = 3'd7 - pair;
        else
            selected = pair;
    end

    assign code  = 8'b1 << selected;

    // swap and polarity follow the word in both modes
    assign swap  = half ^ quadrant[0];
    assign poli  = quadrant[1] ^ quadrant[0];
    assign polq  = quadrant[1];

    // monitor routing
    assign monen = test;
    assign moni  = test & ~step[3];
    assign monq  = test &  step[3];

endmodule
