// ============================================================================
// waveform.hpp    simulator tables, traces and edge times
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

namespace rx {

struct Trace {
    std::vector<double> time;
    std::vector<double> value;

    double at(double t) const;           // linear interpolation, throws outside the trace
    double start() const;
    double stop() const;
};

// A table written by ngspice's wrdata with wr_singlescale and wr_vecnames:
// a header line of names, then one row of numbers for each time point.
class Table {
public:
    static Table read(const std::string& path);
    static Table parse(const std::string& text, const std::string& origin);

    const Trace& operator[](const std::string& name) const;
    bool has(const std::string& name) const { return traces_.count(name) != 0; }
    std::vector<std::string> names() const;

private:
    std::map<std::string, Trace> traces_;
};

enum class Edge { rising, falling };

// Times at which the trace crosses level in the given direction, linearly
// interpolated, within [from, to].
std::vector<double> crossings(const Trace& trace, double level, Edge edge,
                              double from = -1e300, double to = 1e300);

Trace difference(const Trace& a, const Trace& b);   // a - b on a's time points

}  // namespace rx
