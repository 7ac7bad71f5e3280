// Logic bench top
`timescale 1ns / 1fs

module tb_haglo;

  // clocks: half periods in fs, set from the bench; 0 stops clk_cnt
  logic [63:0] log_half_fs = 64'd8000000;
  logic [63:0] cnt_half_fs = 64'd0;
  logic        clk_log = 1'b0;
  logic        clk_cnt = 1'b0;

  logic        rst_n;
  logic        lo = 1'b0;
  logic        hi = 1'b0;
  logic        act = 1'b0;
  logic [3:0]  addr = 4'h0;
  logic [7:0]  wdata = 8'h00;
  logic        we = 1'b0;
  logic [7:0]  rdata;

  logic [4:0]  cb;
  logic [14:0] fb;
  logic        iso, preset, psel0, psel1, tsel, gear, fll_en, act_clr, div_rstn, cnt_rstn;
  logic        log_rstn, en, pd;
  logic        locked, band_fail, lost, fine_exhausted, standby;

  // every control the plant sees, one vector for one value-change trigger
  logic [38:0] ctl;
  assign ctl = {cb, fb, iso, preset, psel1, psel0, tsel, gear, fll_en, act_clr, div_rstn, en,
                locked, band_fail, lost, fine_exhausted, standby, dut.state};

  always begin
    #(log_half_fs / 1.0e6) clk_log = ~clk_log;
  end

  always begin
    if (cnt_half_fs == 64'd0) @(cnt_half_fs);
    else #(cnt_half_fs / 1.0e6) clk_cnt = ~clk_cnt;
  end

  haglo_ctrl dut (
    .clk_log(clk_log), .rst_n(rst_n), .clk_cnt(clk_cnt), .lo(lo), .hi(hi), .act(act),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .cb(cb), .fb(fb), .iso(iso), .preset(preset), .psel0(psel0), .psel1(psel1), .tsel(tsel),
    .gear(gear), .fll_en(fll_en), .act_clr(act_clr), .div_rstn(div_rstn), .cnt_rstn(cnt_rstn),
    .log_rstn(log_rstn), .en(en), .pd(pd),
    .locked(locked), .band_fail(band_fail), .lost(lost), .fine_exhausted(fine_exhausted),
    .standby(standby)
  );

endmodule
