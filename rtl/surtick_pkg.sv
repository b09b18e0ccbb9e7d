`timescale 1ns / 1ps

package surtick_pkg;

    // one side's capacitance outside the coarse bank in coarse steps (rc_core's
    // unit counts), and the trim that the trim bench finds at tt
    localparam int N0 = 94;
    localparam int T0 = 80;

    // rho', the fine step in coarse steps times the capacitor's share of the
    // period, with 16 fraction bits; 28377 is 0.433, the middle of the cal
    // bench's fits at the three corners (0.428 to 0.438); it must stay below 1.0
    localparam int RhoFractionBits = 16;
    localparam int RhoPrime = 28377;

endpackage
