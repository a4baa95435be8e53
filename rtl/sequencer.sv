module sequencer #(
    parameter int BIAS_CYCLES = 12,
    parameter int CHARGE_CYCLES = 6,
    parameter int CM_CYCLES = 6,
    parameter int SETTLE_CYCLES = 28
) (
    input  logic clk,
    input  logic en,
    output logic pd,
    output logic pd_b,
    output logic fc,
    output logic clamp,
    output logic clamp_b,
    output logic rst,
    output logic rst_b,
    output logic ready
);

  // gray sequence, so every step changes one state bit. The codes also let
  // clamp_b and ready share their flops with state[1] and state[2].
  // Every flop resets to 0, so OFF is the all-zero code and the outputs that
  // are high in OFF are stored as their complements. A reset too weak to set
  // a flop at a low supply then cannot leave a later state: with set and reset
  // flops mixed, a 1 us supply ramp at ss and -40 C left the old all-zero
  // code, SETTLE, and ready rose before the output was valid.
  localparam logic [2:0] OFF = 3'b000;
  localparam logic [2:0] BIAS = 3'b001;
  localparam logic [2:0] CM = 3'b011;
  localparam logic [2:0] SETTLE = 3'b010;
  localparam logic [2:0] RUN = 3'b110;

  localparam int LONGEST = BIAS_CYCLES > CM_CYCLES
      ? (BIAS_CYCLES > SETTLE_CYCLES ? BIAS_CYCLES : SETTLE_CYCLES)
      : (CM_CYCLES > SETTLE_CYCLES ? CM_CYCLES : SETTLE_CYCLES);
  localparam int COUNT_WIDTH = LONGEST > 2 ? $clog2(LONGEST) : 1;

  logic gclk;
  logic gate;
  logic running;
  logic [1:0] sync;
  logic synced;
  logic [2:0] state;
  logic [2:0] state_next;
  logic [COUNT_WIDTH-1:0] count;
  logic [COUNT_WIDTH-1:0] count_next;

  // clock gate
  // the gate closes only once every output holds its RUN value, because a
  // power-up straight into the RUN code leaves the output flops at random.
  assign running = state == RUN && pd_b && !fc && clamp_b && rst_b && ready;
  assign gate = en && !running;

  (* keep *)
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (clk),
      .GATE(gate),
      .GCLK(gclk)
  );

  // next state
  assign synced = sync[1];

  always_comb begin
    state_next = OFF;
    count_next = '0;
    case (state)
      OFF: begin
        if (synced) state_next = BIAS;
      end
      BIAS: begin
        if (count >= BIAS_CYCLES - 1) begin
          state_next = CM;
        end else begin
          state_next = BIAS;
          count_next = count + 1'b1;
        end
      end
      CM: begin
        if (count >= CM_CYCLES - 1) begin
          state_next = SETTLE;
        end else begin
          state_next = CM;
          count_next = count + 1'b1;
        end
      end
      SETTLE: begin
        if (count >= SETTLE_CYCLES - 1) begin
          state_next = RUN;
        end else begin
          state_next = SETTLE;
          count_next = count + 1'b1;
        end
      end
      // restart when RUN is clocked, because the gate stays open in RUN only
      // while the outputs still hold power-up values.
      RUN: state_next = OFF;
      default: state_next = OFF;
    endcase
  end

  // registers
  // in OFF with sync[1] low every D input equals its reset value, so a rising
  // en that violates recovery can upset only sync[0].
  always_ff @(posedge gclk or negedge en) begin
    if (!en) begin
      sync <= '0;
      state <= OFF;
      count <= '0;
      pd_b <= 1'b0;
      fc <= 1'b0;
      clamp_b <= 1'b0;
      rst_b <= 1'b0;
      ready <= 1'b0;
    end else begin
      sync <= {sync[0], 1'b1};
      state <= state_next;
      count <= count_next;
      pd_b <= state_next != OFF;
      fc <= state_next == BIAS && count_next < CHARGE_CYCLES;
      clamp_b <= state_next != OFF && state_next != BIAS;
      rst_b <= state_next == SETTLE || state_next == RUN;
      ready <= state_next == RUN;
    end
  end

  // complements
  assign pd = ~pd_b;
  assign clamp = ~clamp_b;
  assign rst = ~rst_b;

endmodule
