// ============================================================================
// nasbiquad_cal_tb.sv  self-checking bench of the calibration engine
// ============================================================================

`timescale 1ns / 1ps

module nasbiquad_cal_tb;

  // --------------------------------------------------------------------------
  // Constants
  // --------------------------------------------------------------------------

  localparam real CLOCK_PERIOD_NS = 1.0e9 / 32768.0;
  localparam int  CAL_CYCLES      = 212;
  localparam int  SETTLE_CYCLES   = 32;
  localparam int  STEP_CYCLES     = 36;
  localparam int  DONE_LIMIT      = 400;

  // --------------------------------------------------------------------------
  // Engine and loop model
  // --------------------------------------------------------------------------

  logic       clk      = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n    = 1'b0;
  logic       en       = 1'b0;
  logic       cal_req  = 1'b0;
  logic       cmp;
  logic [4:0] code;
  logic       cal_en;
  logic       int_rst;
  logic       ph1;
  logic       ph2;
  logic       strobe;
  logic       done;
  real        true_code = 12.5;

  nasbiquad_cal dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .cal_req (cal_req),
    .cmp     (cmp),
    .code    (code),
    .cal_en  (cal_en),
    .int_rst (int_rst),
    .ph1     (ph1),
    .ph2     (ph2),
    .strobe  (strobe),
    .done    (done)
  );

  nasbiquad_loop_model model (
    .clk       (clk),
    .code      (code),
    .int_rst   (int_rst),
    .ph1       (ph1),
    .ph2       (ph2),
    .strobe    (strobe),
    .true_code (true_code),
    .cmp       (cmp)
  );

  // The clock stops low when clock_on is cleared.
  always begin
    #(CLOCK_PERIOD_NS / 2.0);
    clk = clock_on ? ~clk : 1'b0;
  end

  // --------------------------------------------------------------------------
  // Check bookkeeping
  // --------------------------------------------------------------------------

  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence monitor
  // --------------------------------------------------------------------------

  // The expected waveform is rebuilt from the cycle count since the last
  // start, which is a rising cal_en or a cal_req seen with en high.
  int    cycle_in_cal    = -1;
  bit    request_seen    = 1'b0;
  bit    cal_en_before   = 1'b0;
  int    clock_edges     = 0;
  int    sequence_errors = 0;
  int    overlap_errors  = 0;
  int    idle_errors     = 0;
  string sequence_first  = "";
  string overlap_first   = "";
  string idle_first      = "";

  always @(posedge clk) begin
    clock_edges++;
    request_seen = en && cal_req;
  end

  int step_cycle;
  bit want_int_rst;
  bit want_ph1;
  bit want_ph2;
  bit want_strobe;

  always @(negedge clk) begin
    {want_int_rst, want_ph1, want_ph2, want_strobe} = 4'b0000;

    if (ph1 && ph2 || int_rst && (ph1 || ph2) || strobe && (int_rst || ph1 || ph2)) begin
      if (overlap_errors == 0)
        overlap_first = $sformatf("first at %0d ns with int_rst %b ph1 %b ph2 %b strobe %b",
                                  $time, int_rst, ph1, ph2, strobe);
      overlap_errors++;
    end

    if (!cal_en) begin
      cycle_in_cal = -1;
      if (int_rst || ph1 || ph2 || strobe) begin
        if (idle_errors == 0)
          idle_first = $sformatf("first at %0d ns", $time);
        idle_errors++;
      end
    end else begin
      if (!cal_en_before || request_seen)
        cycle_in_cal = 0;
      else
        cycle_in_cal++;

      if (cycle_in_cal >= SETTLE_CYCLES) begin
        step_cycle   = (cycle_in_cal - SETTLE_CYCLES) % STEP_CYCLES;
        want_int_rst = (step_cycle < 2);
        want_ph1     = (step_cycle >= 2)  && (step_cycle < 18);
        want_ph2     = (step_cycle >= 18) && (step_cycle < 34);
        want_strobe  = (step_cycle == 34);
      end

      if (cycle_in_cal >= CAL_CYCLES ||
          {int_rst, ph1, ph2, strobe} != {want_int_rst, want_ph1, want_ph2, want_strobe}) begin
        if (sequence_errors == 0)
          sequence_first = $sformatf("first at cycle %0d with int_rst %b ph1 %b ph2 %b strobe %b",
                                     cycle_in_cal, int_rst, ph1, ph2, strobe);
        sequence_errors++;
      end
    end

    cal_en_before = cal_en;
  end

  // --------------------------------------------------------------------------
  // Stimulus helpers
  // --------------------------------------------------------------------------

  // Inputs change on the falling edge, half a cycle clear of the engine.
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic reset_engine();
    @(negedge clk);
    rst_n   = 1'b0;
    en      = 1'b0;
    cal_req = 1'b0;
    cycles(3);
    rst_n = 1'b1;
  endtask

  task automatic pulse_cal_req();
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
  endtask

  // Returns the clock edges from the start edge to the edge that raises
  // done, or -1 when done does not rise within DONE_LIMIT cycles.
  task automatic wait_done(output int elapsed);
    elapsed = -1;
    for (int n = 1; n <= DONE_LIMIT; n++) begin
      @(negedge clk);
      if (done) begin
        elapsed = n - 1;
        break;
      end
    end
  endtask

  function automatic string bits(input logic [4:0] value);
    return $sformatf("%05b", value);
  endfunction

  task automatic check_idle(input string name, input logic [4:0] want_code, input bit want_done);
    check(name, code == want_code && cal_en == 1'b0 && done == want_done &&
                {int_rst, ph1, ph2, strobe} == 4'b0000,
          $sformatf("code %s cal_en %b done %b int_rst %b ph1 %b ph2 %b strobe %b, want code %s done %b",
                    bits(code), cal_en, done, int_rst, ph1, ph2, strobe, bits(want_code), want_done));
  endtask

  task automatic calibrate(input string name, input real target, input logic [4:0] want_code);
    int elapsed;
    true_code = target;
    en = 1'b1;
    wait_done(elapsed);
    check({name, "_code"}, code == want_code,
          $sformatf("true code %0.2f ended at %s, want %s", target, bits(code), bits(want_code)));
    check({name, "_cycles"}, elapsed == CAL_CYCLES,
          $sformatf("en to done took %0d cycles, want %0d", elapsed, CAL_CYCLES));
    check({name, "_cal_en"}, cal_en == 1'b0, "cal_en still high after done");
  endtask

  // A cal_req pulse with a new true code must reload 10000 at once and
  // calibrate again in exactly CAL_CYCLES edges counted from the pulse.
  task automatic recalibrate_on_request(input string name, input real target,
                                        input logic [4:0] want_code);
    int elapsed;
    true_code = target;
    pulse_cal_req();
    check({name, "_restart_load"}, code == 5'b10000 && cal_en && !done,
          $sformatf("after cal_req code %s cal_en %b done %b", bits(code), cal_en, done));
    wait_done(elapsed);
    check({name, "_code"}, code == want_code,
          $sformatf("ended at %s, want %s", bits(code), bits(want_code)));
    check({name, "_cycles"}, elapsed + 1 == CAL_CYCLES,
          $sformatf("cal_req to done took %0d cycles", elapsed + 1));
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  int elapsed;
  int edges_at_stop;
  bit held;

  initial begin

    // reset state
    rst_n = 1'b0;
    cycles(3);
    check_idle("reset_values", 5'b10000, 1'b0);
    rst_n = 1'b1;
    cycles(20);
    check_idle("reset_no_start_without_en", 5'b10000, 1'b0);

    // true codes across the range
    reset_engine(); calibrate("true_00000",        0.4,  5'b00000);
    reset_engine(); calibrate("true_below_range", -3.0,  5'b00000);
    reset_engine(); calibrate("true_00001",        1.0,  5'b00001);
    reset_engine(); calibrate("true_01100",       12.5,  5'b01100);
    reset_engine(); calibrate("true_01111",       15.7,  5'b01111);
    reset_engine(); calibrate("true_10000",       16.2,  5'b10000);
    reset_engine(); calibrate("true_10101",       21.0,  5'b10101);
    reset_engine(); calibrate("true_11111",       31.5,  5'b11111);
    reset_engine(); calibrate("true_above_range", 40.0,  5'b11111);

    // stale held code
    reset_engine();
    calibrate("stale_first", 12.5, 5'b01100);
    cycles(10);
    recalibrate_on_request("stale", 21.5, 5'b10101);

    // abort by en
    reset_engine();
    true_code = 21.5;
    en = 1'b1;
    cycles(100);
    check("abort_mid_code", code != 5'b10000 && cal_en,
          $sformatf("code %s cal_en %b before the abort", bits(code), cal_en));
    en = 1'b0;
    @(negedge clk);
    check_idle("abort_reload", 5'b10000, 1'b0);
    cycles(50);
    check_idle("abort_stays_idle", 5'b10000, 1'b0);
    calibrate("abort_then_en", 21.5, 5'b10101);

    // en already high at reset release
    @(negedge clk);
    rst_n     = 1'b0;
    en        = 1'b1;
    true_code = 5.5;
    cycles(5);
    check_idle("en_at_reset_held", 5'b10000, 1'b0);
    rst_n = 1'b1;
    wait_done(elapsed);
    check("en_at_reset_code", code == 5'b00101,
          $sformatf("ended at %s, want 00101", bits(code)));
    check("en_at_reset_cycles", elapsed == CAL_CYCLES,
          $sformatf("reset release to done took %0d cycles", elapsed));

    // cal_req during calibration
    reset_engine();
    true_code = 9.5;
    en = 1'b1;
    cycles(150);
    recalibrate_on_request("req_mid", 26.5, 5'b11010);

    // stopped clock after done
    reset_engine();
    calibrate("clock_stop_first", 12.5, 5'b01100);
    clock_on  = 1'b0;
    true_code = 30.0;
    #(CLOCK_PERIOD_NS);
    edges_at_stop = clock_edges;
    held          = 1'b1;
    repeat (100) begin
      #(1.0e6);
      held = held && code == 5'b01100 && done && !cal_en;
    end
    check("clock_stop_hold", held && clock_edges == edges_at_stop,
          $sformatf("after 100 ms without a clock code %s done %b, %0d edges",
                    bits(code), done, clock_edges - edges_at_stop));
    clock_on = 1'b1;
    cycles(300);
    check_idle("clock_restart_hold", 5'b01100, 1'b1);

    // en low after done
    en = 1'b0;
    cycles(100);
    check_idle("en_low_hold", 5'b01100, 1'b1);
    en = 1'b1;
    cycles(300);
    check_idle("en_again_no_recal", 5'b01100, 1'b1);
    en = 1'b0;
    cycles(2);
    true_code = 17.5;
    pulse_cal_req();
    cycles(20);
    check_idle("req_with_en_low_waits", 5'b01100, 1'b1);
    calibrate("req_then_en", 17.5, 5'b10001);

    // monitor totals
    check("sequence", sequence_errors == 0,
          $sformatf("%0d cycles off the expected sequence, %s", sequence_errors, sequence_first));
    check("overlap", overlap_errors == 0,
          $sformatf("%0d cycles with overlapping phases, %s", overlap_errors, overlap_first));
    check("idle_outputs", idle_errors == 0,
          $sformatf("%0d cycles with a phase output outside calibration, %s", idle_errors, idle_first));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
