// Behavioural DCO and divider for the loop's settling run, fitted per corner by benches/loop.py
`timescale 1ps/1fs

module loop_dco_model #(
    parameter real F0_MHZ = 800.0,
    parameter real F1_MHZ = 0.0,
    parameter real F2_MHZ = 0.0,
    parameter real F3_MHZ = 0.0,
    parameter integer BAND = 16,
    parameter real FIRST_EDGE_PS = 20000.0
) (
    input  wire [4:0] band,
    input  wire [9:0] fine,
    input  wire [4:0] n,
    output reg        dco,
    output reg        div
);
    real x;
    real f_mhz;
    real half_ps;
    integer count;
    integer log_file;

    // f(fine) for the preset band, x = fine / 1023
    function real frequency_mhz(input [9:0] code);
        begin
            x = code / 1023.0;
            frequency_mhz = F0_MHZ + x * (F1_MHZ + x * (F2_MHZ + x * F3_MHZ));
        end
    endfunction

    initial begin
        dco = 1'b0;
        div = 1'b0;
        count = 0;
        log_file = $fopen("dco_model.log", "w");

        // start so that the first divider edge falls at FIRST_EDGE_PS
        #(FIRST_EDGE_PS);
        forever begin
            if (band !== BAND[4:0]) begin
                $display("loop_dco_model: band %0d differs from the fitted band %0d", band, BAND);
                $fatal(1);
            end
            if (count == 0) begin
                div = 1'b1;
                $fwrite(log_file, "%0.3f %0d %0d\n", $realtime, fine, band);
            end
            if (count == 4)
                div = 1'b0;
            f_mhz = frequency_mhz(fine);
            half_ps = 0.5e6 / f_mhz;
            dco = 1'b1;
            #(half_ps);
            dco = 1'b0;
            #(half_ps);
            count = (count + 1 >= n) ? 0 : count + 1;
        end
    end
endmodule
