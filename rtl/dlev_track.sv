// dlev_track: cdr_mm's dLev accumulator, a block of its own so that synthesis maps its adder for speed.
`default_nettype none

module dlev_track #(
  parameter int FD = 8,                         // fractional bits
  parameter int DW = 7 + FD
) (
  input  wire           ck,
  input  wire           rstb,
  input  wire           clear,                  // to init, priority over en
  input  wire           en,
  input  wire  [6:0]    init,                   // codes
  input  wire  [2:0]    step_sel,               // step = 2^-step_sel code
  input  wire           up,
  input  wire           dn,
  output logic [6:0]    level                   // whole codes
);

  localparam logic [DW-1:0] TOP = '1;

  logic [DW-1:0] acc;                          // 0 .. 127 + 255/256 codes, never wrapping
  logic [DW-1:0] step, acc_n;
  logic [DW:0]   inc, dec;                      // with carry, borrow

  always_comb begin
    inc = {1'b0, acc} + {1'b0, step};
    dec = {1'b0, acc} - {1'b0, step};
    acc_n = acc;
    if (up)      acc_n = inc[DW] ? TOP : inc[DW-1:0];
    else if (dn) acc_n = dec[DW] ? '0 : dec[DW-1:0];
  end

  assign level = acc[DW-1:FD];

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      step <= '0;
      acc  <= '0;
    end else begin
      step <= DW'(1) << (FD - int'(step_sel));
      if (clear)   acc <= {init, {FD{1'b0}}};
      else if (en) acc <= acc_n;
    end

endmodule

`default_nettype wire
