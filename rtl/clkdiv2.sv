// clkdiv2: ck125 from ck250 by one register.
//
// The register's output is the ck125 clock net and nothing else: it is declared in the flow as a
// generated clock (divide-by-2 of ck250), so no data path reads it. Logic that needs the phase of
// ck125 in the ck250 domain keeps its own toggle register, reset together with this one
// (gearbox_2to1 does).
`default_nettype none

module clkdiv2 (
  input  wire  ck,      // ck250 from clkdiv4
  input  wire  rstb,    // asynchronous, active low; holds ckdiv low
  output logic ckdiv    // ck125: first rising edge at the first ck rising edge after rstb rises
);

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) ckdiv <= 1'b0;
    else       ckdiv <= ~ckdiv;

endmodule

`default_nettype wire
