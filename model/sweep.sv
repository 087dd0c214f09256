`timescale 1ns/1ps

// The model bench's run of the model, as its two transistor runs: A in range r and B in the other,
// both asleep, A's cold wake and B's warm wake to 1% at code 31, then every code of both.
// Prints "pd", "sleep", "wake" and "code" lines.
module sweep #(parameter CORNER = "tt");
  logic [4:0] d;
  logic rga, rgb, pda, pdb;
  real ia, ib;

  viobiasdac #(.CORNER(CORNER), .STEP_NS(1.0)) dut (
    .IOUT_A(ia), .D4_A(d[4]), .D3_A(d[3]), .D2_A(d[2]), .D1_A(d[1]), .D0_A(d[0]), .RANGE_A(rga), .PD_A(pda),
    .IOUT_B(ib), .D4_B(d[4]), .D3_B(d[3]), .D2_B(d[2]), .D1_B(d[1]), .D0_B(d[0]), .RANGE_B(rgb), .PD_B(pdb));

  real t0, tlast, fin, tau_max;
  integer r, c;

  // last time outside 1% of final, in 1 ns looks
  task automatic wake_time(input bit ch, input real fin, output real t_out);
    real i;
    t0 = $realtime;
    tlast = t0;
    repeat (20000) begin
      #1;
      i = ch ? ib : ia;
      if (i != i || (i - fin > 0.01 * fin) || (fin - i > 0.01 * fin))
        tlast = $realtime;
    end
    t_out = tlast - t0;
  endtask

  real tw;

  initial begin
    tau_max = dut.tau_ns[0] > dut.tau_ns[1] ? dut.tau_ns[0] : dut.tau_ns[1];
    for (r = 0; r < 2; r = r + 1) begin
      pda = 1'b1; pdb = 1'b1; rga = r[0]; rgb = !r[0]; d = 5'd31;
      #1000;
      $display("pd A %0d %.9e", r, ia);
      $display("pd B %0d %.9e", 1 - r, ib);
      pda = 1'b0;
      wake_time(1'b0, dut.off[r] + 31 * dut.lsb[r], tw);
      $display("wake A %0d cold %.6f", r, tw);
      $display("sleep B %0d %.9e", 1 - r, ib);
      pdb = 1'b0;
      wake_time(1'b1, dut.off[1 - r] + 31 * dut.lsb[1 - r], tw);
      $display("wake B %0d warm %.6f", 1 - r, tw);
      for (c = 0; c < 32; c = c + 1) begin
        d = c[4:0];
        #(40.0 * tau_max + 10.0);
        $display("code A %0d %0d %.9e", r, c, ia);
        $display("code B %0d %0d %.9e", 1 - r, c, ib);
      end
    end
    $finish;
  end
endmodule
