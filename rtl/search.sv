// Picosecond precision: with whole-nanosecond ticks the outputs snap to a tick that can lie
// before ngspice's last accepted point, and the loop testbench stopped with a time step too small.
`timescale 1ns/1ps

// Start-up offset trim and loop release of the turnsense modulator.
// After reset, or a rising edge of cal_start, we hold both integrators in reset with the input shorted
// for 32 cycles, then decide the six trim bits MSB first, each from the comparator's sign after an
// 18-cycle ramp. One more ramp with the final code serves as the verify ramp, and after a last reset
// cycle with the DAC enabled the modulator runs and its decisions leave on bitstream.
// In the modulator, clk is ph1 of the clock generator, so every output changes early in ph1.
// int_reset is the exception: the modulator retimes it with a flop at the end of ph2, so that each
// reset covers whole cycles, and it therefore leaves here one cycle ahead of the cycles it resets.
// It is high in the cycle before each reset cycle: every Settle cycle but the last, and the last
// cycle of every ramp.
module turnsense_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       comp,
    output logic [5:0] trim,
    output logic       search,
    output logic       short,
    output logic       int_reset,
    output logic       dac_enable,
    output logic       ready,
    output logic       bitstream
);

  localparam logic [5:0] SettleCycles = 6'd32;
  localparam logic [5:0] LastRampCycle = 6'd17;
  localparam logic [2:0] SearchSteps = 3'd6;

  typedef enum logic [1:0] {
    Settle,
    Ramp,
    Release,
    Run
  } phase_t;

  phase_t     phase;
  logic [5:0] count;
  logic [2:0] step;
  logic [2:0] start_sync;
  logic       decision;

  wire  [5:0] trial = 6'b100000 >> step;
  wire        restart = start_sync[1] & ~start_sync[2];
  wire        ramp_end = count == LastRampCycle;

  // cal_start synchronizer
  // The chain resets high, so a cal_start held high through reset does not restart the sequence.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) start_sync <= 3'b111;
    else start_sync <= {start_sync[1:0], cal_start};

  // Comparator capture
  // comp is taken on the falling edge, because the comparator decides early in ph1 (the high half of
  // clk) and its latch holds that result until the next decision.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      decision  <= 1'b0;
      bitstream <= 1'b0;
    end else begin
      decision  <= comp;
      bitstream <= comp & ready;
    end

  // Sequencer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= Settle;
      count      <= '0;
      step       <= '0;
      trim       <= '0;
      search     <= 1'b0;
      short      <= 1'b1;
      int_reset  <= 1'b1;
      dac_enable <= 1'b0;
      ready      <= 1'b0;
    end else if (restart) begin
      phase      <= Settle;
      count      <= '0;
      step       <= '0;
      trim       <= '0;
      search     <= 1'b0;
      short      <= 1'b1;
      int_reset  <= 1'b1;
      dac_enable <= 1'b0;
      ready      <= 1'b0;
    end else begin
      case (phase)
        Settle:
        if (count == SettleCycles) begin
          phase     <= Ramp;
          count     <= '0;
          trim      <= trial;
          search    <= 1'b1;
          int_reset <= 1'b0;
        end else begin
          count <= count + 1'b1;
        end

        Ramp:
        if (ramp_end) begin
          count     <= '0;
          int_reset <= 1'b0;
          if (step == SearchSteps) begin
            phase      <= Release;
            short      <= 1'b0;
            dac_enable <= 1'b1;
          end else begin
            step <= step + 1'b1;
            trim <= (decision ? trim & ~trial : trim) | (trial >> 1);
            if (step == SearchSteps - 3'd1) search <= 1'b0;
          end
        end else begin
          count     <= count + 1'b1;
          int_reset <= count == LastRampCycle - 1'b1;
        end

        Release: begin
          phase     <= Run;
          int_reset <= 1'b0;
          ready     <= 1'b1;
        end

        default: ;
      endcase
    end

endmodule
