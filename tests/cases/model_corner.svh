// Model parameters for tests/model.test: 20 dB stages with corners far from 1 kHz, and an
// offset far above the 50 mV swing of a 1 mV input on one side only.
localparam real GAIN1_DB = 20.0;
localparam real F_LOW1_HZ = 0.1;
localparam real F_HIGH1_HZ = 1.0e6;
localparam real GAIN2_DB = 20.0;
localparam real F_LOW2_HZ = 0.1;
localparam real F_HIGH2_HZ = 1.0e6;
localparam real NOISE_NV_RTHZ = 1.0;
localparam real AVG_TAU_MS = 2.0;
localparam real AVG_SHIFT_MV = 0.0;
localparam real OFFSET_MV = 40.0;
localparam real OFFSET_3SIGMA_MV = 30.0;
localparam real KICK_MV = 1.0;
localparam real T_DECIDE_US = 5.0;
