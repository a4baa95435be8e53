package sequencer_model_pkg;

  typedef enum int {
    OFF,
    BIAS,
    CM,
    SETTLE,
    RUN,
    INVALID
  } phase_t;

  localparam int SYNC_STAGES = 2;

  // cycles at the start of BIAS with fc high
  localparam int CHARGE_CYCLES = 6;

  // cycles spent in each state with en high
  function automatic int length_of(input phase_t phase);
    case (phase)
      BIAS: return 12;
      CM: return 6;
      SETTLE: return 28;
      default: return 0;
    endcase
  endfunction

  // outputs as {pd, fc, clamp, rst, ready}, in cycle `cycle` of the phase
  function automatic logic [4:0] outputs_of(input phase_t phase, input int cycle = 0);
    case (phase)
      OFF: return 5'b10110;
      BIAS: return cycle < CHARGE_CYCLES ? 5'b01110 : 5'b00110;
      CM: return 5'b00010;
      SETTLE: return 5'b00000;
      RUN: return 5'b00001;
      default: return 5'bxxxxx;
    endcase
  endfunction

  function automatic phase_t phase_of(input logic [4:0] outputs);
    for (int phase = OFF; phase <= RUN; phase++) begin
      if (outputs === outputs_of(phase_t'(phase)) ||
          outputs === outputs_of(phase_t'(phase), length_of(phase_t'(phase)) - 1))
        return phase_t'(phase);
    end
    return INVALID;
  endfunction

  function automatic phase_t next_of(input phase_t phase);
    case (phase)
      OFF: return BIAS;
      BIAS: return CM;
      CM: return SETTLE;
      SETTLE: return RUN;
      default: return INVALID;
    endcase
  endfunction

endpackage

// The model runs from the free clock and samples en directly, so it holds the
// clock gate of the RTL to the same cycle count as its synchroniser.
module sequencer_model (
    input  logic clk,
    input  logic en,
    output logic pd,
    output logic fc,
    output logic clamp,
    output logic rst,
    output logic ready
);
  import sequencer_model_pkg::*;

  phase_t phase;
  int cycles;

  always @(posedge clk or negedge en) begin
    if (!en) begin
      phase <= OFF;
      cycles <= 0;
    end else if (phase == OFF) begin
      if (cycles == SYNC_STAGES) begin
        phase <= BIAS;
        cycles <= 0;
      end else begin
        cycles <= cycles + 1;
      end
    end else if (phase != RUN) begin
      if (cycles == length_of(phase) - 1) begin
        phase <= next_of(phase);
        cycles <= 0;
      end else begin
        cycles <= cycles + 1;
      end
    end
  end

  assign {pd, fc, clamp, rst, ready} = outputs_of(phase, cycles);

endmodule
