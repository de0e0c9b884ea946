// Reset test of pll_ctrl in Icarus: every output bit must be known (no X, no Z) from 1 ns after
// rst_n falls, with no clock edge yet (the reset is asynchronous), through reset and 400 clk cycles
// after its release; twice: with fb_clk stopped (no oscillator), then with fb_clk running. The
// analog inputs lk, vhi, vlo are X while rst_n is low (their levels at power-up are not known).
// Prints unknown_outputs = N: the number of output bits that were ever unknown, and each one.
`timescale 1ns / 1ps
module reset_tb;
  logic       clk = 1'b0, fb_clk = 1'b0, rst_n = 1'b1;
  logic       lk = 1'bx, vhi = 1'bx, vlo = 1'bx;
  logic [3:0] reg_addr = 4'h3;
  logic [7:0] reg_wdata = 8'h00;
  logic       reg_we = 1'b0;
  wire  [7:0] reg_rdata;
  wire        en, preset, pfd_en, boost, lock, cal_fail;
  wire  [3:0] band;
  wire  [2:0] cp_trim;

  pll_ctrl dut (.clk, .rst_n, .fb_clk, .lk, .vhi, .vlo, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
                .en, .band, .preset, .pfd_en, .cp_trim, .boost, .lock, .cal_fail);

  localparam int NB = 21;
  wire [NB-1:0] outs = {reg_rdata, en, band, preset, pfd_en, cp_trim, boost, lock, cal_fail};
  string names [NB];
  logic [NB-1:0] bad = '0;
  int samples = 0;
  logic checking = 1'b0, fb_run = 1'b0;

  initial begin
    for (int i = 0; i < 8; i++) names[NB - 1 - i] = $sformatf("reg_rdata[%0d]", 7 - i);
    names[12] = "en";
    for (int i = 0; i < 4; i++) names[11 - i] = $sformatf("band[%0d]", 3 - i);
    names[7] = "preset";
    names[6] = "pfd_en";
    for (int i = 0; i < 3; i++) names[5 - i] = $sformatf("cp_trim[%0d]", 2 - i);
    names[2] = "boost";
    names[1] = "lock";
    names[0] = "cal_fail";
  end

  always #6.4 clk = checking ? ~clk : clk;             // 78.125 MHz once started
  always #6.3 fb_clk = fb_run ? ~fb_clk : fb_clk;      // 79.4 MHz when running

  task automatic look();
    samples++;
    for (int i = 0; i < NB; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) bad[i] = 1'b1;
  endtask

  task automatic one_reset(input logic with_fb);
    #1 rst_n = 1'b0;
    lk = 1'bx; vhi = 1'bx; vlo = 1'bx;
    #1 look();                                           // asynchronous: known before any edge
    checking = 1'b1;
    fb_run = with_fb;
    repeat (20) begin @(negedge clk); look(); end
    lk = 1'b0; vhi = 1'b0; vlo = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (400) begin @(negedge clk); look(); end
  endtask

  initial begin
    one_reset(1'b0);
    one_reset(1'b1);
    for (int i = 0; i < NB; i++)
      if (bad[i]) $display("unknown: %s", names[i]);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(bad));
    $finish;
  end
endmodule
