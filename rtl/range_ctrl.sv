// Range selection for scarlet_cone from its ABOVE comparator, with fast attack and slow release.
`timescale 1ns/1ps

module range_ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic auto_en,
  input  logic range_in,
  input  logic above,
  input  logic sink_on,
  output logic range,     // high selects range H
  output logic valid
);

  localparam int ATTACK = 8;       // samples of ABOVE high on range L
  localparam int RELEASE = 1024;   // samples of ABOVE low on range H
  localparam int BLANK_AUTO = 4;   // after the change up
  localparam int BLANK_LONG = 20;  // after reset, manual changes and the change down

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  // auto_en is synchronised too, with the same latency as range_in, so that a
  // mode change never acts on a half-synchronised input.
  logic [1:0] above_sync, sink_sync, range_in_sync, auto_sync;
  logic       above_synced, sink_synced, range_in_synced, auto_synced;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      above_sync    <= '0;
      sink_sync     <= '0;
      range_in_sync <= '0;
      auto_sync     <= '0;
    end else begin
      above_sync    <= {above_sync[0], above};
      sink_sync     <= {sink_sync[0], sink_on};
      range_in_sync <= {range_in_sync[0], range_in};
      auto_sync     <= {auto_sync[0], auto_en};
    end

  assign above_synced    = above_sync[1];
  assign sink_synced     = sink_sync[1];
  assign range_in_synced = range_in_sync[1];
  assign auto_synced     = auto_sync[1];

  // RANGE DECISION
  // One count serves both directions, because it restarts at every range change.
  // In manual mode it is held at zero, so a return to automatic mode keeps the
  // range and starts a fresh count. Entering manual mode takes range_in at once,
  // and a difference counts as a manual change.
  logic [9:0] dwell, dwell_next;
  logic       range_next, leave, auto_change, manual_change;

  assign leave = range ? !above_synced : above_synced;

  always_comb begin
    range_next    = range;
    dwell_next    = '0;
    auto_change   = 1'b0;
    manual_change = 1'b0;

    if (!auto_synced) begin
      range_next    = range_in_synced;
      manual_change = range_in_synced != range;
    end else if (leave) begin
      if (dwell == (range ? RELEASE - 1 : ATTACK - 1)) begin
        range_next  = !range;
        auto_change = 1'b1;
      end else begin
        dwell_next = dwell + 1'b1;
      end
    end
  end

  // VALID BLANKING
  // The change down ends a 10 ms release and can fall at any light down to
  // 1 nA, where OUT needs up to 100 us, so it takes the long blank. A manual
  // change to range H at 1 nA needs up to 170 us at slow_hot. A new change
  // never shortens a blank that is still running.
  logic [4:0] blank, blank_left, blank_next;

  assign blank_left = (blank == 0) ? '0 : blank - 1'b1;

  always_comb begin
    blank_next = blank_left;
    if (manual_change || (auto_change && range))
      blank_next = BLANK_LONG;
    else if (auto_change && blank_left < BLANK_AUTO)
      blank_next = BLANK_AUTO;
  end

  // STATE
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      range <= 1'b0;
      dwell <= '0;
      blank <= BLANK_LONG;
      valid <= 1'b0;
    end else begin
      range <= range_next;
      dwell <= dwell_next;
      blank <= blank_next;
      valid <= (blank_next == 0) && !sink_synced;
    end

endmodule
