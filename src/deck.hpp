// ============================================================================
// deck.hpp    pieces of the benches' ngspice decks
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "spice.hpp"

namespace rx {

// ----------------------------------------------------------------------------
// Timing constants of the lane
// ----------------------------------------------------------------------------

constexpr double unit_interval = 500e-12;    // 2 GBd
constexpr double full_period = 2e-9;         // 500 MHz reference
constexpr double tx_swing = 0.8;             // V peak-to-peak differential into 100 ohm
constexpr double tx_edge = 40e-12 / 0.6;     // 0 to 100%, 40 ps from 20 to 80%

// ----------------------------------------------------------------------------
// Deck pieces
// ----------------------------------------------------------------------------

std::string supply();

// The print step also caps ngspice's internal step, so it is kept at 10 to
// 20 ps; the truncation-error control still resolves the edges.
std::string transient(double step, double stop);

// Static level through a resistor, as a logic output would drive it
std::string level(const std::string& node, double volts);
std::string logic(const std::string& node, bool high, double vdd);

// Low at the operating point, high from `at` on: the DLL restart releases the
// line input and the PFD together, so the PFD's first-edge mask sees en rise.
std::string release(const std::string& node, double at, double vdd);

// Logic output through 1 kohm: its level at the operating point, then a 50 ps
// step at each change
std::string steps(const std::string& node, bool initial, const std::vector<std::pair<double, bool>>& changes, double vdd);

std::string bias_block();

// Reference clock from a 50 ohm source with 50 ps edges
std::string reference(double period, double duty, double first_edge, double vdd);

std::string wrdata(const std::string& file, const std::vector<std::string>& vectors);

// TX legs for a sequence of level fractions, one a symbol time from start;
// before start the line idles at the fraction idle. 2 x 50 ohm source, 200 fF
// pads.
std::string transmitter(const std::vector<double>& fractions, double start, double idle, double symbol = unit_interval);

std::string channel(const Setup& setup);
std::string ctle_code(int code, double vdd);
std::string threshold_bits(const std::string& prefix, int code, double vdd);

// What the four phase buffers drive in the lane: three slicers a phase, and
// the clock pins of three threshold DACs and of the demux. The DAC pin is
// stood in for by its clock inverter (0.42/1 um) and its two 3 um lvt
// steering gates over a 0.5 V source node, as the steering nodes sit in
// reset; the demux pin by one inverter of 1.68/0.84 um.
std::string clock_loads();

// One phase clock as the lane makes it: a 500 MHz source (first rising edge
// at `first`) through a copy of clock_gen's output stage into phase_buf, which
// drives ck`name` and the demux clock pin; the caller adds the slicers
std::string phase_clock(const std::string& name, double first, double vdd);

// The delay line as the DLL holds it, input refa: the tap routes drawn
// outside the line (as blocks/dll.sp), the PFD with enable pfd_en, and the
// clock generator
std::string line_and_loads();

double threshold_of(const Setup& setup);

}  // namespace rx
