// Bench loop's logic: haglo_ctrl in the settling run, started at acquisition on the bench's band
`timescale 1ns / 1ps

// Bench code, not product. ngspice's d_cosim runs this module in Icarus inside bench loop's
// settling run (bench/loop_logic.sp): one input and one output vector, the first node of each
// the highest bit. haglo_ctrl is the RTL as it stands; this wrapper only overrides the timers
// that a 600 ns run can't hold, and writes the bus once after reset.
module lockrun #(
  parameter logic [4:0]  BAND   = 5'd16,       // the band the bench found, written to CB_OVR
  parameter int unsigned WINDOW = 2,           // count window in clk_log cycles (product 256)
  parameter int unsigned WATCH  = 4 * WINDOW   // least lock check (product 1024: four windows)
) (
  input  logic [5:0] din,   // rst_n, clk_log, clk_cnt, lo, hi, act
  output logic [3:0] dout   // gear, fll_en, act_clr, locked
);

  logic       rst_n, clk_log, clk_cnt, lo, hi, act;
  logic       gear, fll_en, act_clr, locked;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic       we;
  logic [2:0] step;

  assign {rst_n, clk_log, clk_cnt, lo, hi, act} = din;
  assign dout = {gear, fll_en, act_clr, locked};

  // the product's timers, scaled: the bias, class and preset waits pass at once (the run starts
  // biased, its window comparators on vtune, the band preset); ACQUIRE's pull ends at once (the
  // run starts at the band's lock voltage); the lock check's counts run WINDOW cycles against a
  // target of WINDOW, within one, as the product's 256 against 256
  haglo_ctrl #(
    .BIAS_CYC(1), .CLASS_CYC(1), .PRESET_CYC(1),
    .ACQ_MIN_CYC(1), .ACQ_MAX_CYC(1),
    .WATCH_CYC(WATCH), .TARGET_SHORT(WINDOW)
  ) u_ctrl (
    .clk_log(clk_log), .rst_n(rst_n), .clk_cnt(clk_cnt), .lo(lo), .hi(hi), .act(act),
    .addr(addr), .wdata(wdata), .we(we), .rdata(),
    .cb(), .fb(), .iso(), .preset(), .psel0(), .psel1(), .tsel(), .gear(gear), .fll_en(fll_en),
    .act_clr(act_clr), .div_rstn(), .cnt_rstn(), .log_rstn(), .en(), .pd(),
    .locked(locked), .band_fail(), .lost(), .fine_exhausted(), .standby()
  );

  // the bus once the reset synchroniser has let go (its third clk_log edge): CTRL with run,
  // track and ovr (skip the search), then CB_OVR with the band; FINE_OVR keeps its reset 7.
  // TEMP_CLASS reads both on the fifth edge.
  always_ff @(posedge clk_log or negedge rst_n) begin
    if (!rst_n)              step <= '0;
    else if (step != 3'd4)   step <= step + 3'd1;
  end

  always_comb begin
    we    = 1'b0;
    addr  = 4'h2;
    wdata = 8'h00;
    case (step)
      3'd2:    begin we = 1'b1; addr = 4'h0; wdata = 8'h19; end
      3'd3:    begin we = 1'b1; addr = 4'h7; wdata = {3'b000, BAND}; end
      default: ;
    endcase
  end

  // the state trace in the run's log, one line a change
  always @(u_ctrl.state) $display("lockrun: %0.3f ns STATE %0d", $realtime, u_ctrl.state);

endmodule
