// ============================================================================
// test_ip_devices.cpp    the lane holds kit devices only
// ============================================================================
#include <fstream>
#include <iostream>

#include "check.hpp"
#include "ip_devices.hpp"

using namespace census;

TEST(lane_holds_kit_devices_only) {
    auto findings = foreign_elements("blocks/lane.sp");
    for (const auto& finding : findings)
        std::cout << "      " << finding.file << " (" << finding.subcircuit << "): " << finding.card << "\n";
    EXPECT(findings.empty());
}

TEST(census_flags_behavioural_and_ideal_elements) {
    std::ifstream file("tests/cases/behavioural_slicer.sp");
    EXPECT(file.good());
    auto findings = foreign_elements("tests/cases/behavioural_slicer.sp");
    // a B-source, an ideal switch, a plain resistor and an XSPICE gate
    EXPECT(findings.size() == 4);
}

TEST(census_accepts_kit_devices_and_wire_estimates) {
    auto findings = foreign_elements_in(
        ".subckt inv a y vdd vss\n"
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
        "xn y a vss vss sky130_fd_pr__nfet_01v8\n+ w=0.5 l=0.15\n"
        "cw_y y vss 2f $ 10 um met1\n"
        ".ends\n"
        ".subckt buf a y vdd vss\nx1 a m vdd vss inv\nx2 m y vdd vss inv\n.ends\n",
        ".", "case");
    EXPECT(findings.empty());
}

TEST(census_flags_an_undefined_subcircuit) {
    auto findings = foreign_elements_in(".subckt top a\nx1 a 0 ideal_delay td=1n\n.ends\n", ".", "case");
    EXPECT(findings.size() == 1);
}

TEST(census_fails_on_a_missing_file) { EXPECT_THROWS(foreign_elements("tests/cases/no_such_file.sp")); }
