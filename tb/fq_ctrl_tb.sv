// ----------------------------------------------------------------------------
// fq_ctrl_tb.sv -- self-checking bench of the control logic
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module fq_ctrl_tb;

    logic [5:0] p;
    logic       test, tck, rst_n;
    logic [7:0] code;
    logic       swap, poli, polq, monen, moni, monq;

    integer failures = 0;
    integer unknown  = 0;

    fq_ctrl dut (.p(p), .test(test), .tck(tck), .rst_n(rst_n), .code(code),
                 .swap(swap), .poli(poli), .polq(polq), .monen(monen),
                 .moni(moni), .monq(monq));

    // reference: state n sits at (2n+1) x 2.8125 deg, in quadrant n / 16
    // at position n % 16
    function automatic void expect_normal(input integer n);
        integer quadrant, position, k_ref;
        logic   swap_ref, poli_ref, polq_ref;
        quadrant = n / 16;
        position   = n % 16;
        // within a quadrant, states 0..7 use pair k on (cos, sin); states
        // 8..15 mirror about 45 deg and use pair 15 - position with I and Q exchanged
        k_ref    = (position < 8) ? position : 15 - position;
        swap_ref = (position >= 8) ^ (quadrant % 2);
        poli_ref = (quadrant == 1) || (quadrant == 2);
        polq_ref = (quadrant >= 2);
        if (code !== (8'b1 << k_ref) || swap !== swap_ref || poli !== poli_ref
            || polq !== polq_ref || monen !== 1'b0 || moni !== 1'b0 || monq !== 1'b0) begin
            failures = failures + 1;
            $display("FAIL state %0d: code %b swap %b poli %b polq %b mon %b%b%b",
                     n, code, swap, poli, polq, monen, moni, monq);
        end
    endfunction

    task automatic check_known(input string where);
        if ((^{code, swap, poli, polq, monen, moni, monq}) === 1'bx) begin
            unknown = unknown + 1;
            $display("UNKNOWN outputs %s: code %b swap %b poli %b polq %b mon %b%b%b",
                     where, code, swap, poli, polq, monen, moni, monq);
        end
    endtask

    initial tck = 1'b0;

    initial begin
        integer n, step;

        // reset from power-up
        p = 6'd0; test = 1'b1; rst_n = 1'b0;
        #50;
        check_known("in reset");
        rst_n = 1'b1;
        #50;
        check_known("after reset");

        // normal mode, every state
        test = 1'b0;
        for (n = 0; n < 64; n = n + 1) begin
            p = n[5:0];
            #20;
            check_known("normal mode");
            expect_normal(n);
        end

        // test mode, two passes of 16 steps
        p = 6'b001000;
        test = 1'b1;
        rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #20;
        for (step = 0; step < 32; step = step + 1) begin
            check_known("test mode");
            if (code !== (8'b1 << (step % 8)) || monen !== 1'b1
                || moni !== ((step % 16) < 8) || monq !== ((step % 16) >= 8)
                || swap !== 1'b1 || poli !== 1'b0 || polq !== 1'b0) begin
                failures = failures + 1;
                $display("FAIL test step %0d: code %b mon %b%b%b swap %b",
                         step, code, monen, moni, monq, swap);
            end
            #40 tck = 1'b1;
            #40 tck = 1'b0;
        end

        // counter holds with TEST low
        test = 1'b0;
        #40 tck = 1'b1;
        #40 tck = 1'b0;
        test = 1'b1;
        #20;
        if (code !== 8'b0000_0001 || moni !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL counter moved with TEST low: code %b", code);
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
