// design values, until the model bench writes the fitted ones
package luaten_params;

    // ptat reference
    parameter real IPTAT_UA = 10.0;
    parameter real TAU_VGN_NS = 170.0;

    // trim dac, in lsb of the dac
    parameter real LSB_PER_IPTAT = 0.0625;
    parameter real FIXED_LSB = 170.0;
    parameter real BIT0_LSB = 1.0;
    parameter real BIT1_LSB = 2.0;
    parameter real BIT2_LSB = 4.0;
    parameter real BIT3_LSB = 8.0;
    parameter real BIT4_LSB = 16.0;
    parameter real BIT5_LSB = 32.0;
    parameter real TARGET_LSB = 204.3;

    // mirrors and sense resistors
    parameter real SENSE_RATIO = 1.5786;
    parameter real VB_RATIO = 4.0008;
    parameter real RF_TO_REPLICA = 1.015;
    parameter real RSENSE_OHM = 1490.0;
    parameter real RSENSE_TC = 0.0;
    parameter real TAU_SENSE_NS = 16.5;

    // comparator
    parameter real DECISION_NS = 4.0;

endpackage
