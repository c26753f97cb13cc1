// Kudzu-drive sequencer

module kd_seq #(
  parameter int HOLD_CLOCKS  = 16,
  parameter int READY_CLOCKS = 16
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic PD_REQ,
  input  logic TRK_REQ,
  output logic PD,
  output logic TRK,
  output logic TRK_N,
  output logic RDY
);

  // Every register resets to zero, so the kit's reset-only flops fit without inverters.
  logic [1:0] release_sync;
  logic       run;
  logic       tracking;
  logic [4:0] hold_count;
  logic [4:0] settle_count;
  logic       ready;
  logic       hold_done;
  logic       clock_enable;
  logic       hold_clock;
  logic       settle_clock;

  // Synchronise the park request
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], ~PD_REQ};

  // Gate the clock of every other flop while parked and idle.
  // The gate stays open while ready is high, so the edge after run falls clears ready before the
  // clock stops. A ready left high through the park would fall only on the wake edge that raises
  // run again, and in the kit cells run can rise before ready falls, which glitches RDY.
  assign clock_enable = run | release_sync[1] | (hold_count != 5'd0) | ready;

  // Two gates of six flops each keep every clock net within the library's fanout limit of 8,
  // with no clock tree between CLK and the gates.
`ifdef SYNTHESIS
  (* keep *) sg13g2_lgcp_1 u_hold_gate   (.GCLK(hold_clock),   .CLK(CLK), .GATE(clock_enable));
  (* keep *) sg13g2_lgcp_1 u_settle_gate (.GCLK(settle_clock), .CLK(CLK), .GATE(clock_enable));
`else
  logic enable_latch;

  always_latch
    if (!CLK)
      enable_latch <= clock_enable;

  assign hold_clock   = CLK & enable_latch;
  assign settle_clock = CLK & enable_latch;
`endif

  // Count the hold time after a track.
  // The count starts at the last edge that sees TRK high, so PD rises on the edge after
  // HOLD_CLOCKS full clocks with TRK low. This keeps the hold whatever the TRK delay.
  assign tracking  = TRK_REQ & run;
  assign hold_done = (hold_count == 5'd0) && !TRK_REQ;

  always_ff @(posedge hold_clock or negedge RST_N)
    if (!RST_N)
      hold_count <= 5'd0;
    else if (tracking)
      hold_count <= 5'(HOLD_CLOCKS);
    else if (hold_count != 5'd0)
      hold_count <= hold_count - 5'd1;

  // Release at once, park only after the hold time
  always_ff @(posedge hold_clock or negedge RST_N)
    if (!RST_N)
      run <= 1'b0;
    else if (release_sync[1])
      run <= 1'b1;
    else if (hold_done)
      run <= 1'b0;

  // Count settling clocks after release
  always_ff @(posedge settle_clock or negedge RST_N)
    if (!RST_N) begin
      settle_count <= 5'd0;
      ready        <= 1'b0;
    end else if (!run) begin
      settle_count <= 5'd0;
      ready        <= 1'b0;
    end else if (!ready) begin
      settle_count <= settle_count + 5'd1;
      ready        <= (settle_count == 5'(READY_CLOCKS - 1));
    end

  // Clear ready in the same cycle the driver parks
  assign RDY = ready & run;

`ifdef SYNTHESIS
  // Drive the sampler gates from a matched and2/nand2 pair of the same inputs.
  // The counter decodes its own copy of the track term to keep the pair equally loaded.
  logic trk_int;
  logic trk_n_int;

  sg13g2_and2_2  u_trk_and   (.X(trk_int),   .A(TRK_REQ), .B(run));
  sg13g2_nand2_2 u_trk_nand  (.Y(trk_n_int), .A(TRK_REQ), .B(run));
  sg13g2_buf_8   u_trk_buf   (.X(TRK),       .A(trk_int));
  sg13g2_buf_8   u_trk_n_buf (.X(TRK_N),     .A(trk_n_int));

  // Drive the park switches (about 0.3 pF)
  sg13g2_buf_8   u_pd_buf    (.X(PD),        .A(~run));
`else
  assign TRK   = tracking;
  assign TRK_N = ~tracking;
  assign PD    = ~run;
`endif

endmodule
