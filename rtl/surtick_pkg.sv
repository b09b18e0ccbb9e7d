`timescale 1ns / 1ps

package surtick_pkg;

    // one side's capacitance outside the coarse bank in coarse steps (rc_core's
    // unit counts), and the trim that the trim bench finds at tt
    localparam int N0 = 94;
    localparam int T0 = 80;

endpackage
