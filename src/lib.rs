// ------------------------------------------------------------------
// lib.rs: IBIS models of sky130_fd_io pads from ngspice
// ------------------------------------------------------------------

pub mod buffer;
pub mod cache;
pub mod ccomp;
pub mod characterize;
pub mod deck;
pub mod dut;
pub mod ibis;
pub mod iv;
pub mod kit;
pub mod liberty;
pub mod loadline;
pub mod ramp;
pub mod netlist;
pub mod release;
pub mod report;
pub mod sample;
pub mod spice;
pub mod stage;
pub mod subckt;
pub mod interp;
pub mod surrogate;
pub mod verify;
pub mod vt;
