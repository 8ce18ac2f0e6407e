// ============================================================================
// test_channel.cpp    loss of the bench channels and their pulse check
// ============================================================================
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <sys/stat.h>

#include "check.hpp"

namespace {

std::map<std::string, double> figures_of(const std::string& command) {
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot start " + command);
    std::string text;
    char buffer[512];
    while (fgets(buffer, sizeof buffer, pipe)) text += buffer;
    int status = pclose(pipe);
    if (status != 0) throw std::runtime_error(command + " failed");
    std::map<std::string, double> figures;
    std::istringstream lines(text);
    std::string name, equals;
    double value;
    while (lines >> name >> equals >> value) figures[name] = value;
    return figures;
}

}  // namespace

TEST(channels_meet_their_loss_and_pulse_check) {
    mkdir("build", 0755);
    mkdir("build/channel_test", 0755);
    auto figures = figures_of("SPICE_USERINIT_DIR=$PWD/tools build/rxbench channel build/channel_test");
    EXPECT(figures.size() == 9);
    EXPECT(figures.at("cpu_minutes") > 0);
    EXPECT_NEAR(figures.at("loss_7db_1ghz_db"), 7.0, 0.2);
    EXPECT_NEAR(figures.at("loss_9db_1ghz_db"), 9.0, 0.2);
    EXPECT(figures.at("loss_7db_pulse_error_pct") < 2.0);
    EXPECT(figures.at("loss_9db_pulse_error_pct") < 2.0);
    EXPECT(figures.at("loss_7db_pulse_peak_mv") > figures.at("loss_9db_pulse_peak_mv"));
}
