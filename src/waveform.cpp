// ============================================================================
// waveform.cpp    simulator tables, traces and edge times
// ============================================================================
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace rx {

double Trace::at(double t) const {
    if (time.size() < 2) throw std::runtime_error("trace has fewer than two points");
    // a picosecond's grace for ends that the simulator rounds
    const double grace = 1e-12;
    if (t < time.front() - grace || t > time.back() + grace) {
        char text[96];
        std::snprintf(text, sizeof text, "time %.6g s lies outside the trace (%.6g to %.6g s)", t, time.front(), time.back());
        throw std::out_of_range(text);
    }
    if (t <= time.front()) return value.front();
    auto upper = std::upper_bound(time.begin(), time.end(), t);
    if (upper == time.end()) return value.back();
    std::size_t k = static_cast<std::size_t>(upper - time.begin());
    double t0 = time[k - 1], t1 = time[k];
    if (t1 == t0) return value[k];
    return value[k - 1] + (value[k] - value[k - 1]) * (t - t0) / (t1 - t0);
}

double Trace::start() const {
    if (time.empty()) throw std::runtime_error("empty trace");
    return time.front();
}

double Trace::stop() const {
    if (time.empty()) throw std::runtime_error("empty trace");
    return time.back();
}

Table Table::read(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot open " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse(text.str(), path);
}

Table Table::parse(const std::string& text, const std::string& origin) {
    std::istringstream lines(text);
    std::string header;
    if (!std::getline(lines, header)) throw std::runtime_error(origin + ": empty table");

    std::istringstream header_words(header);
    std::vector<std::string> names;
    for (std::string word; header_words >> word;) names.push_back(word);
    if (names.size() < 2) throw std::runtime_error(origin + ": header names no signal");
    for (const auto& name : names)
        if (std::isdigit(static_cast<unsigned char>(name[0])) || name[0] == '-' || name[0] == '+')
            throw std::runtime_error(origin + ": first line is not a header of names");

    Table table;
    std::vector<std::vector<double>> columns(names.size());
    std::string line;
    std::size_t row = 1;
    while (std::getline(lines, line)) {
        ++row;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream words(line);
        std::vector<double> numbers;
        for (std::string word; words >> word;) {
            char* end = nullptr;
            double number = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0' || !std::isfinite(number))
                throw std::runtime_error(origin + ": line " + std::to_string(row) + " holds '" + word + "'");
            numbers.push_back(number);
        }
        if (numbers.size() != names.size())
            throw std::runtime_error(origin + ": line " + std::to_string(row) + " has " + std::to_string(numbers.size()) +
                                     " numbers for " + std::to_string(names.size()) + " names");
        for (std::size_t c = 0; c < numbers.size(); ++c) columns[c].push_back(numbers[c]);
    }
    if (columns[0].size() < 2) throw std::runtime_error(origin + ": fewer than two rows");
    for (std::size_t k = 1; k < columns[0].size(); ++k)
        if (columns[0][k] < columns[0][k - 1]) throw std::runtime_error(origin + ": time runs backwards");

    for (std::size_t c = 1; c < names.size(); ++c) table.traces_[names[c]] = Trace{columns[0], columns[c]};
    return table;
}

const Trace& Table::operator[](const std::string& name) const {
    auto found = traces_.find(name);
    if (found == traces_.end()) throw std::runtime_error("table has no signal " + name);
    return found->second;
}

std::vector<std::string> Table::names() const {
    std::vector<std::string> result;
    for (const auto& entry : traces_) result.push_back(entry.first);
    return result;
}

std::vector<double> crossings(const Trace& trace, double level, Edge edge, double from, double to) {
    std::vector<double> times;
    for (std::size_t k = 1; k < trace.time.size(); ++k) {
        double v0 = trace.value[k - 1] - level, v1 = trace.value[k] - level;
        bool crosses = edge == Edge::rising ? (v0 < 0 && v1 >= 0) : (v0 > 0 && v1 <= 0);
        if (!crosses) continue;
        double t = trace.time[k - 1] + (trace.time[k] - trace.time[k - 1]) * v0 / (v0 - v1);
        if (t >= from && t <= to) times.push_back(t);
    }
    return times;
}

Trace difference(const Trace& a, const Trace& b) {
    Trace result{a.time, a.value};
    for (std::size_t k = 0; k < a.time.size(); ++k) result.value[k] = a.value[k] - b.at(a.time[k]);
    return result;
}

}  // namespace rx
