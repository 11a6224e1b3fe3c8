// Belowband analog core: clock generator, bias and the three filter sections.
// The digital flow and Icarus see it as a blackbox with the macro's pins.
(* blackbox *)
module belowband_core (
    inout  wire vdd,
    inout  wire vss,
    input  wire vin,
    output wire vout,
    input  wire vref,
    input  wire ibias,
    input  wire clk_fs
);
endmodule
