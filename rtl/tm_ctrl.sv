// tm_ctrl: the test-mode decode of tabard-upmix, in the DVDD (1.2 V) domain.
//
// Combinational on purpose: the tester sets the pins and reads TEST at DC, so the decode needs
// no clock, and with RST_N low every output is 0 whatever the other pins hold (test off).
// Each output drives one level shifter into the VCC domain; the VCC-side switches add
// break-before-make, so a select change never closes two paths onto TEST.
//
//   RST_N TEST_EN TEST_SEL TEST_CAL | on TEST                                  | DBIAS SEL_REF SEL_ZERO REP_ON
//     0      x       x        x     | high impedance                           |   0     0       0       0
//     1      0       x        x     | high impedance                           |   0     0       0       0
//     1      1       0        0     | detector output, through the follower    |   1     0       0       0
//     1      1       0        1     | reference branch, through the follower   |   1     1       0       0
//     1      1       1        1     | follower offset (input on the load's top)|   1     0       1       0
//     1      1       1        0     | tail replica current                     |   0     0       0       1
module tm_ctrl (
    input  logic RST_N,     // low: test off
    input  logic TEST_EN,   // high: test mode
    input  logic TEST_SEL,  // 0: detector side; 1: replica (with TEST_CAL low)
    input  logic TEST_CAL,  // calibration readings: reference branch, or follower offset
    output logic DBIAS,     // detector biased and its follower on TEST
    output logic SEL_REF,   // follower input on the reference branch
    output logic SEL_ZERO,  // follower input on the top of the load
    output logic REP_ON     // tail replica current on TEST
);
  logic test_on;

  assign test_on  = RST_N & TEST_EN;
  assign REP_ON   = test_on & TEST_SEL & ~TEST_CAL;
  assign DBIAS    = test_on & ~(TEST_SEL & ~TEST_CAL);
  assign SEL_REF  = test_on & ~TEST_SEL & TEST_CAL;
  assign SEL_ZERO = test_on & TEST_SEL & TEST_CAL;
endmodule
