// kd_seq reset testbench

`timescale 1ns/1ps

module kd_seq_reset;

  logic clk, rst_n, pd_req, trk_req;
  logic pd, trk, trk_n, rdy;
  int   checks   = 0;
  int   failures = 0;

  kd_seq dut (
    .CLK(clk), .RST_N(rst_n), .PD_REQ(pd_req), .TRK_REQ(trk_req),
    .PD(pd), .TRK(trk), .TRK_N(trk_n), .RDY(rdy)
  );

  // Compare the outputs with the parked state, or only for unknowns once released.
  // The reduction XOR is X for any X or Z bit, where Icarus's $isunknown misreads a concatenation.
  task automatic check(input string label, input bit parked);
    checks++;
    if (^{pd, trk, trk_n, rdy} === 1'bx || parked && {pd, trk, trk_n, rdy} !== 4'b1010) begin
      failures++;
      $display("reset: FAIL %s at %t ns: PD=%b TRK=%b TRK_N=%b RDY=%b", label, $time, pd, trk, trk_n, rdy);
    end
  endtask

  function automatic logic level(input int code);
    return code == 0 ? 1'b0 : code == 1 ? 1'b1 : 1'bx;
  endfunction

  initial begin
    $timeformat(-9, 0, "", 0);

    // Hold reset from power-up with every input unknown
    rst_n = 1'b0;
    #1 check("power-up, inputs unknown", 1);

    // Step every input through 0, 1 and X in turn, with a clock edge at each setting
    for (int clock_code = 0; clock_code < 3; clock_code++)
      for (int request_code = 0; request_code < 3; request_code++)
        for (int track_code = 0; track_code < 3; track_code++) begin
          clk     = level(clock_code);
          pd_req  = level(request_code);
          trk_req = level(track_code);
          #2 check($sformatf("CLK=%b PD_REQ=%b TRK_REQ=%b", clk, pd_req, trk_req), 1);
          clk = ~clk;
          #2 check($sformatf("CLK edge, PD_REQ=%b TRK_REQ=%b", pd_req, trk_req), 1);
          clk = ~clk;
          #2 check($sformatf("CLK edge back, PD_REQ=%b TRK_REQ=%b", pd_req, trk_req), 1);
        end

    // Release with known inputs and run through a track, so no unknown leaks out of reset
    clk     = 1'b0;
    pd_req  = 1'b0;
    trk_req = 1'b0;
    #3 rst_n = 1'b1;
    for (int cycle = 0; cycle < 60; cycle++) begin
      if (cycle == 30) trk_req = 1'b1;
      if (cycle == 40) trk_req = 1'b0;
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      check($sformatf("released, clock %0d", cycle), 0);
    end

    $display("reset: %0d checks, %0d failures", checks, failures);
    $finish(0);
  end

endmodule
