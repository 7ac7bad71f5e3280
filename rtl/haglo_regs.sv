// Control and status registers
`timescale 1ns / 1ps

module haglo_regs #(
  parameter logic [4:0] WIN_MIN_DEFAULT,          // reset code window, from haglo_ctrl
  parameter logic [4:0] WIN_MAX_DEFAULT,
  parameter logic [7:0] BAND_TOL_DEFAULT = 8'd12,  // counts; one band step is 7..8 counts
  parameter logic [7:0] SPACING_DEFAULT  = 8'd8    // 8 x 64 clk_log = 8.2 us, over 5 x 1.5 us
) (
  input  logic        clk,
  input  logic        rst_n,
  // bus
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  // control
  output logic        run,
  output logic        stby,
  output logic        restart,    // one cycle
  output logic        track,
  output logic        ovr,
  output logic [4:0]  cb_ovr,
  output logic [3:0]  fine_ovr,
  output logic [4:0]  win_min,
  output logic [4:0]  win_max,
  output logic [7:0]  band_tol,
  output logic [7:0]  spacing,
  output logic        fe_clear,   // one cycle
  // status
  input  logic        locked,
  input  logic        band_fail,
  input  logic        lost,
  input  logic        fine_exhausted,
  input  logic        standby,
  input  logic [1:0]  tclass,
  input  logic [3:0]  state,
  input  logic [4:0]  cb,
  input  logic [3:0]  fine,
  input  logic [11:0] count,
  input  logic [7:0]  relocks
);

  localparam logic [3:0] A_CTRL     = 4'h0;
  localparam logic [3:0] A_STATUS   = 4'h1;
  localparam logic [3:0] A_STATE    = 4'h2;
  localparam logic [3:0] A_CB       = 4'h3;
  localparam logic [3:0] A_FINE     = 4'h4;
  localparam logic [3:0] A_COUNT_LO = 4'h5;
  localparam logic [3:0] A_COUNT_HI = 4'h6;
  localparam logic [3:0] A_CB_OVR   = 4'h7;
  localparam logic [3:0] A_FINE_OVR = 4'h8;
  localparam logic [3:0] A_WIN_MIN  = 4'h9;
  localparam logic [3:0] A_WIN_MAX  = 4'hA;
  localparam logic [3:0] A_BAND_TOL = 4'hB;
  localparam logic [3:0] A_SPACING  = 4'hC;
  localparam logic [3:0] A_RELOCKS  = 4'hD;

  logic [7:0] rdata_d;
  logic [7:0] count_lo;
  logic [3:0] count_hi;

  // the count's halves as wires: Icarus's always_comb takes no constant part-select
  assign count_lo = count[7:0];
  assign count_hi = count[11:8];

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run      <= 1'b1;
      stby     <= 1'b0;
      restart  <= 1'b0;
      track    <= 1'b1;
      ovr      <= 1'b0;
      cb_ovr   <= 5'd16;
      fine_ovr <= 4'd7;
      win_min  <= WIN_MIN_DEFAULT;
      win_max  <= WIN_MAX_DEFAULT;
      band_tol <= BAND_TOL_DEFAULT;
      spacing  <= SPACING_DEFAULT;
      fe_clear <= 1'b0;
    end else begin
      restart  <= we && addr == A_CTRL && wdata[2];
      fe_clear <= we && addr == A_STATUS && wdata[3];
      if (we) begin
        case (addr)
          A_CTRL: begin
            run   <= wdata[0];
            stby  <= wdata[1];
            track <= wdata[3];
            ovr   <= wdata[4];
          end
          A_CB_OVR:   cb_ovr   <= wdata[4:0];
          A_FINE_OVR: fine_ovr <= wdata[3:0];
          A_WIN_MIN:  win_min  <= wdata[4:0];
          A_WIN_MAX:  win_max  <= wdata[4:0];
          A_BAND_TOL: band_tol <= wdata;
          A_SPACING:  spacing  <= wdata;
          default: ;
        endcase
      end
    end
  end

  // read mux
  always_comb begin
    case (addr)
      A_CTRL:     rdata_d = {3'b000, ovr, track, 1'b0, stby, run};
      A_STATUS:   rdata_d = {1'b0, tclass, standby, fine_exhausted, lost, band_fail, locked};
      A_STATE:    rdata_d = {4'h0, state};
      A_CB:       rdata_d = {3'b000, cb};
      A_FINE:     rdata_d = {4'h0, fine};
      A_COUNT_LO: rdata_d = count_lo;
      A_COUNT_HI: rdata_d = {4'h0, count_hi};
      A_CB_OVR:   rdata_d = {3'b000, cb_ovr};
      A_FINE_OVR: rdata_d = {4'h0, fine_ovr};
      A_WIN_MIN:  rdata_d = {3'b000, win_min};
      A_WIN_MAX:  rdata_d = {3'b000, win_max};
      A_BAND_TOL: rdata_d = band_tol;
      A_SPACING:  rdata_d = spacing;
      A_RELOCKS:  rdata_d = relocks;
      default:    rdata_d = 8'h00;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= 8'h00;
    else        rdata <= rdata_d;
  end

endmodule
