// Oscillator model for the trim search

`timescale 1ns / 1ps

module osc_model (
    input  logic [4:0] code,
    output logic       osc_clk
);

    // Frequency at code 14 in MHz, set by the testbench per die
    real f14_mhz = 1.0;

    // Phase in ns from a restart to the first rising edge
    real start_ns = 0.0;

    logic running = 1'b0;
    real  half_ns;

    initial osc_clk = 1'b0;

    // Follow the code at every half period, f(code) = f14 (56 + code) / 70
    always begin
        wait (running);
        #(start_ns);
        while (running) begin
            osc_clk = 1'b1;
            half_ns = 500.0 * 70.0 / (f14_mhz * (56 + code));
            #(half_ns);
            osc_clk = 1'b0;
            half_ns = 500.0 * 70.0 / (f14_mhz * (56 + code));
            #(half_ns);
        end
    end

    function automatic real frequency_mhz(input int trial);
        return f14_mhz * (56 + trial) / 70.0;
    endfunction

endmodule
