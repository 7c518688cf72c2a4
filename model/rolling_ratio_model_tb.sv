// Model runs at one operating point

// The model sits in the transistor benches' surroundings: the rectifier's
// open-circuit voltage behind 1 kohm with 10 nF at the pin, 100 nF and the
// load at the output, the 1 MHz clock rising on every whole microsecond.
// Both rails are integrated with forward Euler in 5 ns steps, far below the
// 10 us time constant of the pin and the output.
//
// settle: the source is trimmed so that the pin settles on its target, the
// output starts at the model's own balance and runs for 600 us; the figure
// is the output averaged over the last 20 us, printed only when it moved by
// under 0.1 mV against the 20 us before and the ratio is the expected one.
// wake: EN rises 5 ns before a rising clock edge from cold, 5 ns after one
// after a sleep and 5 ns after a falling edge after another; each wake-up
// is the time from EN to the first switching in the expected ratio, as the
// wake bench measures it.

`timescale 1ns / 1ps

module rolling_ratio_model_tb;

  localparam real STEP_NS    = 5.0;
  localparam real SOURCE_OHM = 1.0e3;
  localparam real PIN_CAP    = 10.0e-9;
  localparam real OUTPUT_CAP = 100.0e-9;
  localparam real TRIM_NS    = 20.0e3;

  real target, iload, vdd;
  int  expect_code;
  string mode;

  logic clk = 1'b0;
  logic en  = 1'b1;
  real  vin, vout, voc, iin, iout, idd, iin_average;
  logic [1:0] ratio;
  logic awake;

  rolling_ratio_model dut (
    .clk   (clk),
    .en    (en),
    .vin   (vin),
    .vout  (vout),
    .vdd   (vdd),
    .iin   (iin),
    .iout  (iout),
    .idd   (idd),
    .ratio (ratio),
    .awake (awake)
  );

  // Read the operating point
  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model bench: mode missing");
    if (!$value$plusargs("vin=%f", target)) $fatal(1, "model bench: vin missing");
    if (!$value$plusargs("iload=%f", iload)) $fatal(1, "model bench: iload missing");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model bench: vdd missing");
    expect_code = target < 1.6 ? 0 : target < 2.4 ? 1 : target < 3.0 ? 2 : 3;
  end

  // Clock rising on every whole microsecond
  initial begin
    #500 clk = 1'b0;
    forever #500 clk = ~clk;
  end

  function automatic real ratio_value(input int code);
    return code == 0 ? 1.5 : code == 1 ? 1.0 : code == 2 ? 2.0 / 3.0 : 0.5;
  endfunction

  // Integrate the pin and the output
  // The source follows the pin target plus 1 kohm times the averaged input
  // current, as the transistor bench trims it.
  initial begin
    #0.01;
    vin         = target;
    vout        = ratio_value(expect_code) * target - iload * dut.rout[expect_code];
    iin_average = ratio_value(expect_code) * iload;
    forever begin
      #(STEP_NS);
      iin_average = iin_average + (iin - iin_average) * STEP_NS / TRIM_NS;
      voc  = target + SOURCE_OHM * iin_average;
      vin  = vin + ((voc - vin) / SOURCE_OHM - iin) * STEP_NS * 1.0e-9 / PIN_CAP;
      vout = vout + (iout - iload) * STEP_NS * 1.0e-9 / OUTPUT_CAP;
    end
  end

  // Average over a window
  real vout_sum, vin_sum, pin_sum, pdd_sum;
  int  samples;

  task automatic average(input real span_ns, output real vout_mean, output real vin_mean,
                         output real efficiency, output real input_power);
    vout_sum = 0.0; vin_sum = 0.0; pin_sum = 0.0; pdd_sum = 0.0; samples = 0;
    repeat (int'(span_ns / STEP_NS)) begin
      #(STEP_NS);
      vout_sum += vout;
      vin_sum  += vin;
      pin_sum  += vin * iin;
      pdd_sum  += vdd * idd;
      samples++;
    end
    vout_mean  = vout_sum / samples;
    vin_mean   = vin_sum / samples;
    input_power = (pin_sum + pdd_sum) / samples;
    efficiency  = 100.0 * vout_mean * iload / input_power;
  endtask

  // Settle at the operating point
  real vout_before, vin_before, efficiency_before, power_before;
  real vout_last, vin_last, efficiency_last, power_last;

  task automatic settle_run;
    en = 1'b0;
    #1000 en = 1'b1;
    #599000;
    average(20.0e3, vout_before, vin_before, efficiency_before, power_before);
    average(20.0e3, vout_last, vin_last, efficiency_last, power_last);
    if (!awake || ratio != expect_code) begin
      $display("model: no figure, ratio code %0d awake %0b, expected code %0d", ratio, awake, expect_code);
      $finish;
    end
    if ((vout_last > vout_before ? vout_last - vout_before : vout_before - vout_last) > 1.0e-4) begin
      $display("model: no figure, output moved by %.3f mV between the last windows",
               1.0e3 * (vout_last - vout_before));
      $finish;
    end
    $display("model_vout = %.6f", vout_last);
    $display("model_vin_pin = %.6f", vin_last);
    $display("model_ratio_code = %0d", ratio);
    $display("model_efficiency_pct = %.4f", efficiency_last);
    $display("model_input_uw = %.4f", 1.0e6 * power_last);
    $finish;
  endtask

  // Wake three times, EN before and after a rising edge, after a falling one
  realtime enabled_at, woken_at;
  real wake_first = -1.0, wake_second = -1.0, wake_third = -1.0;

  task automatic wake_once(output real wake_us);
    @(posedge en) enabled_at = $realtime;
    wait (awake === 1'b1 && ratio == expect_code);
    woken_at = $realtime;
    wake_us  = (woken_at - enabled_at) * 1.0e-3;
  endtask

  task automatic wake_run;
    fork
      begin
        en = 1'b0;
        #1995 en = 1'b1;
        #5305 en = 1'b0;
        #5705 en = 1'b1;
        #5295 en = 1'b0;
        #5205 en = 1'b1;
      end
      begin
        wake_once(wake_first);
        wake_once(wake_second);
        wake_once(wake_third);
      end
    join_any
    #6000;
    if (wake_first < 0.0 || wake_second < 0.0 || wake_third < 0.0) begin
      $display("model: no figure, the converter did not wake three times in code %0d", expect_code);
      $finish;
    end
    $display("model_wake1_us = %.4f", wake_first);
    $display("model_wake2_us = %.4f", wake_second);
    $display("model_wake3_us = %.4f", wake_third);
    $display("model_wake_us = %.4f", wake_first > wake_second
                                     ? (wake_first > wake_third ? wake_first : wake_third)
                                     : (wake_second > wake_third ? wake_second : wake_third));
    $finish;
  endtask

  initial begin
    #0.001;
    if (mode == "settle") settle_run;
    else if (mode == "wake") wake_run;
    else $fatal(1, "model bench: unknown mode %s", mode);
  end

endmodule
