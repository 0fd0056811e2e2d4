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
    output reg        div
);
    real x;
    real f_mhz;
    real cycles;
    real last_ps;
    real wait_ps;
    integer log_file;

    function real frequency_mhz(input [9:0] code);
        begin
            x = code / 1023.0;
            frequency_mhz = F0_MHZ + x * (F1_MHZ + x * (F2_MHZ + x * F3_MHZ));
        end
    endfunction

    // The DCO's phase is integrated between code changes and divider edges,
    // so the simulator sees a few events a reference cycle instead of one for
    // every DCO edge. The divider output is high for the first four DCO cycles.
    initial begin
        div = 1'b0;
        log_file = $fopen("dco_model.log", "w");
        #(FIRST_EDGE_PS);
        cycles = 0.0;
        forever begin
            if (band !== BAND[4:0]) begin
                $display("loop_dco_model: band %0d differs from the fitted band %0d", band, BAND);
                $fatal(1);
            end
            if (cycles <= 1.0e-6) begin
                div = 1'b1;
                $fwrite(log_file, "%0.3f %0d %0d\n", $realtime, fine, band);
                $fflush(log_file);
                cycles = n;
            end
            if (div && cycles <= n - 4 + 1.0e-6)
                div = 1'b0;
            f_mhz = frequency_mhz(fine);
            last_ps = $realtime;
            wait_ps = (div ? cycles - (n - 4) : cycles) * 1.0e6 / f_mhz;
            fork
                #(wait_ps);
                @(fine);
            join_any
            disable fork;
            cycles = cycles - ($realtime - last_ps) * f_mhz * 1.0e-6;
        end
    end
endmodule
