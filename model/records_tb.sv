//------------------------------------------------------------------------------
// records_tb.sv      model runs too long for CI: distortion and code walk
//------------------------------------------------------------------------------
`timescale 1ns / 1fs

module records_tb;

  localparam real PI      = 3.141592653589793;
  localparam int  SAMPLES = 200;
  localparam int  HARMONICS = 5;

  real  vin;
  real  vout;
  logic code0, code1, en;

  aaf_model dut (
    .vin   (vin),
    .vout  (vout),
    .code0 (code0),
    .code1 (code1),
    .en    (en)
  );

  // amplitude of each harmonic of a tone over whole periods after settling
  real harmonic [1:HARMONICS];

  task automatic tone(input real f, input real amplitude, input int settle, input int periods);
    real period_ns, t, x;
    real s [1:HARMONICS];
    real c [1:HARMONICS];

    period_ns = 1e9 / f;
    for (int h = 1; h <= HARMONICS; h++) begin
      s[h] = 0.0;
      c[h] = 0.0;
    end
    for (int n = 0; n < (settle + periods) * SAMPLES; n++) begin
      t   = n * period_ns / SAMPLES;
      vin = dut.vcm + amplitude * $sin(2.0 * PI * f * t * 1e-9);
      #(period_ns / SAMPLES);
      if (n >= settle * SAMPLES) begin
        x = vout;
        for (int h = 1; h <= HARMONICS; h++) begin
          s[h] += x * $sin(2.0 * PI * h * f * (t + period_ns / SAMPLES) * 1e-9);
          c[h] += x * $cos(2.0 * PI * h * f * (t + period_ns / SAMPLES) * 1e-9);
        end
      end
    end
    for (int h = 1; h <= HARMONICS; h++)
      harmonic[h] = 2.0 * $sqrt(s[h] * s[h] + c[h] * c[h]) / (periods * SAMPLES);
  endtask

  task automatic wake(input int code);
    code0 = code[0];
    code1 = code[1];
    en    = 1'b1;
    wait (dut.rdy === 1'b1);
    #100;
  endtask

  // thd: one tone at one code; walk: random codes, each window a passband tone
  initial begin
    string mode;
    int    code, cycles, seed, failures, next;
    real   f, amplitude, distortion, nominal, gain, expected, reference;

    vin   = 1.35;
    en    = 1'b0;
    code0 = 1'b0;
    code1 = 1'b0;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "records_tb: no +mode");
    #100;

    if (mode == "thd") begin
      if (!$value$plusargs("code=%d", code) || !$value$plusargs("freq=%f", f) ||
          !$value$plusargs("amplitude=%f", amplitude))
        $fatal(1, "records_tb: thd needs +code +freq +amplitude");
      wake(code);
      tone(f, amplitude, 20, 10);
      distortion = 0.0;
      for (int h = 2; h <= HARMONICS; h++) distortion += harmonic[h] * harmonic[h];
      $display("gain = %.6g", harmonic[1] / amplitude);
      $display("thd_pct = %.6g", 100.0 * $sqrt(distortion) / harmonic[1]);

    end else if (mode == "walk") begin
      if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("seed=%d", seed))
        $fatal(1, "records_tb: walk needs +cycles +seed");
      failures = 0;
      code = 0;
      wake(code);
      for (int cycle = 0; cycle < cycles; cycle++) begin
        next = $unsigned($random(seed)) % 4;
        code0 = next[0];
        code1 = next[1];
        #20;
        if (dut.units != (8 >> next)) begin
          failures++;
          $display("walk: cycle %0d code %0d has %0d units", cycle, next, dut.units);
        end

        // passband tone at a fifth of the nominal corner, 100 mV peak
        nominal  = 2e6 * (1 << next);
        f        = nominal / 5.0;
        expected = 1.0 / $sqrt(1.0 + 0.2 ** 4);
        tone(f, 0.1, 3, 2);
        reference = dut.a_buf;
        gain = harmonic[1] / 0.1 / reference;
        if (gain < expected * 0.891 || gain > expected * 1.122) begin
          failures++;
          $display("walk: cycle %0d code %0d passband gain %g", cycle, next, gain);
        end
      end
      $display("walk_cycles = %0d", cycles);
      $display("walk_failures = %0d", failures);

    end else begin
      $fatal(1, "records_tb: unknown mode %s", mode);
    end
    $finish;
  end

endmodule
