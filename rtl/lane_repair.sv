module lane_repair
  import arcplate_pkg::*;
(
  input  logic                          wck,
  input  logic                          rst_n,
  input  logic [LANE_INDEX_BITS-1:0]    repaired,
  input  logic [PHYS_LANES*WORD-1:0]    physical,
  output logic [LOGIC_LANES*WORD-1:0]   logical
);

  // logical lanes at and above the repaired one take the physical lane above
  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) logical <= '0;
    else
      for (int lane = 0; lane < LOGIC_LANES; lane++)
        if (LANE_INDEX_BITS'(lane) < repaired) logical[lane*WORD +: WORD] <= physical[lane*WORD +: WORD];
        else logical[lane*WORD +: WORD] <= physical[(lane+1)*WORD +: WORD];

endmodule
