// Synthetic model header for the datasheet tests

module nunap(rfin, rfout, vcc, gnd);
    inout rfin, rfout, vcc, gnd;
    electrical rfin, rfout, vcc, gnd;
    parameter integer range = 1 from [0:1];
endmodule
