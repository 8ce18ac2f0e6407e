// ============================================================================
// spice.hpp    ngspice runs at one corner
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

namespace rx {

// What the sign-off tool (or the Makefile) hands a command bench
struct Setup {
    std::string root;       // project root, absolute
    std::string folder;     // where decks, logs and tables go
    std::string header;     // models, temperature, vdd
    std::string netlist;    // the leaf blocks
    std::string corner;
    double vdd = 0;
    double temp = 0;

    static Setup from_environment();
    double parameter(const std::string& name) const;   // SIGNOFF_<NAME>, which must be set
    double parameter_or(const std::string& name, double otherwise) const;   // SIGNOFF_<NAME> where set
    std::string path(const std::string& relative) const { return root + "/" + relative; }
};

// Writes NAME.sp (title, header, leaf netlist, the given body, .end) into the
// setup's folder, runs ngspice in batch mode and returns its log. Throws when
// ngspice fails, reports an error or a failed measure, or never finishes.
std::string run_deck(const Setup& setup, const std::string& name, const std::string& body);

// The same for several decks, run side by side (one ngspice thread each, at
// most RXBENCH_JOBS at a time, 4 when unset); logs in the order given
std::vector<std::string> run_decks(const Setup& setup, const std::vector<std::pair<std::string, std::string>>& decks);
int deck_jobs();

// Tokens of the machine that all bench programs of the checkout share
int machine_jobs();

// One ngspice process in pipe mode on NAME.sp, so the circuit is expanded and
// its first operating point found once for a series of analyses. Every step
// returns once ngspice has run its commands and throws on a fault; finish()
// quits and returns the checked log. A session holds one of the RXBENCH_JOBS
// slots while its ngspice runs.
class Session {
public:
    Session(const Setup& setup, const std::string& name, const std::string& body);
    ~Session();
    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    void step(const std::string& commands);
    std::string finish();

private:
    void stop();
    void start();
    void send(const std::string& commands);

    const Setup& setup_;
    std::string name_;
    int pid_ = -1;
    int input_ = -1;
};

// CPU seconds of getrusage for `who` (RUSAGE_SELF or RUSAGE_CHILDREN)
double cpu_seconds(int who);

// Value printed as "name = number" in a log; throws when absent
double logged_value(const std::string& log, const std::string& name);

// PWL source text from (time, value) pairs, one pair a continuation line
std::string pwl(const std::vector<std::pair<double, double>>& points);

std::string number(double value);

}  // namespace rx
