`timescale 1ns/1ps

// The model bench's run of the model: each range's wake-up to 1% from a power-down release at
// code 31, its power-down current, then every code. Prints "pd", "wake" and "code" lines.
module sweep #(parameter CORNER = "tt");
  logic [4:0] d;
  logic rng, pd;
  real iout;

  viobiasdac #(.CORNER(CORNER), .STEP_NS(1.0)) dut (
    .D4(d[4]), .D3(d[3]), .D2(d[2]), .D1(d[1]), .D0(d[0]),
    .RANGE(rng), .PD(pd), .IOUT(iout));

  real t0, tlast, fin;
  integer r, c;

  initial begin
    for (r = 0; r < 2; r = r + 1) begin
      pd = 1'b1; rng = r[0]; d = 5'd31;
      #1000;
      $display("pd %0d %.9e", r, iout);
      fin = dut.off[r] + 31 * dut.lsb[r];
      pd = 1'b0;
      t0 = $realtime;
      tlast = t0;
      // last time outside 1% of final, in 1 ns looks
      repeat (20000) begin
        #1;
        if (iout != iout || (iout - fin > 0.01 * fin) || (fin - iout > 0.01 * fin))
          tlast = $realtime;
      end
      $display("wake %0d %.6f", r, tlast - t0);
      for (c = 0; c < 32; c = c + 1) begin
        d = c[4:0];
        #(40.0 * dut.tau_ns[r] + 10.0);
        $display("code %0d %0d %.9e", r, c, iout);
      end
    end
    $finish;
  end
endmodule
