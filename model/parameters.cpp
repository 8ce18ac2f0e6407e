// ============================================================================
// parameters.cpp    link-model parameters and their text file
// ============================================================================
#include "parameters.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>
#include <stdexcept>

namespace rx {

RateTiming timing(int rate) {
    if (rate == full_rate) return {500e-12, 2e-9};
    if (rate == half_rate) return {1e-9, 4e-9};
    throw std::invalid_argument("rate must be 0 (half) or 1 (full)");
}

const std::vector<std::string>& source_groups() {
    static const std::vector<std::string> groups{"front_end", "noise", "jitter", "slicer", "slicer_sample", "phase", "wake"};
    return groups;
}

namespace {

const char* rate_name[2] = {"half", "full"};

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

class Entries {
public:
    Entries(const std::string& text, const std::string& origin) : origin_(origin) {
        std::istringstream lines(text);
        std::string line;
        int number = 0;
        while (std::getline(lines, line)) {
            ++number;
            auto first = line.find_first_not_of(" \t\r");
            if (first == std::string::npos || line[first] == '#') continue;
            std::istringstream words(line);
            std::string key;
            words >> key;
            if (values_.count(key) || texts_.count(key)) fail("key " + key + " appears twice (line " + std::to_string(number) + ")");
            if (key == "corner" || key.rfind("source.", 0) == 0) {
                std::string rest;
                std::getline(words, rest);
                auto start = rest.find_first_not_of(" \t");
                if (start == std::string::npos) fail("key " + key + " has no text (line " + std::to_string(number) + ")");
                rest = rest.substr(start);
                while (!rest.empty() && (rest.back() == '\r' || rest.back() == ' ')) rest.pop_back();
                texts_[key] = rest;
                continue;
            }
            std::vector<double> numbers;
            std::string word;
            while (words >> word) {
                char* end = nullptr;
                double value = std::strtod(word.c_str(), &end);
                if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
                    fail("value '" + word + "' of " + key + " is not a number (line " + std::to_string(number) + ")");
                numbers.push_back(value);
            }
            if (numbers.empty()) fail("key " + key + " has no value (line " + std::to_string(number) + ")");
            values_[key] = numbers;
        }
    }

    const std::vector<double>& array(const std::string& key, std::size_t count = 0) {
        auto it = values_.find(key);
        if (it == values_.end()) fail("no key " + key);
        if (count && it->second.size() != count)
            fail(key + " has " + std::to_string(it->second.size()) + " values, expected " + std::to_string(count));
        used_.insert(key);
        return it->second;
    }
    double value(const std::string& key) { return array(key, 1).front(); }
    std::string text(const std::string& key) {
        auto it = texts_.find(key);
        if (it == texts_.end()) fail("no key " + key);
        used_.insert(key);
        return it->second;
    }

    void all_used() {
        for (const auto& [key, values] : values_)
            if (!used_.count(key)) fail("unknown key " + key);
        for (const auto& [key, text] : texts_)
            if (!used_.count(key)) fail("unknown key " + key);
    }

    [[noreturn]] void fail(const std::string& what) const { throw std::runtime_error("model parameters " + origin_ + ": " + what); }

private:
    std::string origin_;
    std::map<std::string, std::vector<double>> values_;
    std::map<std::string, std::string> texts_;
    std::set<std::string> used_;
};

PulseResponse response_of(Entries& entries, const std::string& key) {
    const auto& values = entries.array(key);
    if (values.size() < 10) entries.fail(key + " holds fewer than eight samples");
    PulseResponse response;
    response.start = values[0];
    response.step = values[1];
    if (!(response.step > 0)) entries.fail(key + " has a grid step that is not positive");
    response.value.assign(values.begin() + 2, values.end());
    return response;
}

template <std::size_t N>
void copy(std::array<double, N>& into, const std::vector<double>& from) {
    for (std::size_t k = 0; k < N; ++k) into[k] = from[k];
}

// ----------------------------------------------------------------------------
// Writing
// ----------------------------------------------------------------------------

void put(std::ostream& out, const std::string& key, const std::vector<double>& values) {
    out << std::left << std::setw(28) << key;
    for (double v : values) out << " " << std::setprecision(7) << v;
    out << "\n";
}

template <std::size_t N>
std::vector<double> listed(const std::array<double, N>& values) { return {values.begin(), values.end()}; }

std::vector<double> listed(const PulseResponse& response) {
    std::vector<double> values{response.start, response.step};
    values.insert(values.end(), response.value.begin(), response.value.end());
    return values;
}

}  // namespace

ModelParameters ModelParameters::read(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("model parameters: cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse(text.str(), path);
}

ModelParameters ModelParameters::parse(const std::string& text, const std::string& origin) {
    Entries entries(text, origin);
    ModelParameters p;
    p.corner = entries.text("corner");
    for (const auto& group : source_groups()) p.sources[group] = entries.text("source." + group);

    for (int rate = 0; rate < 2; ++rate)
        for (int code = 0; code < 8; ++code)
            p.response[rate][code] = response_of(entries, std::string("response.") + rate_name[rate] + ".code" + std::to_string(code));
    for (int code = 0; code < 8; ++code) p.response_9db[code] = response_of(entries, "response.9db.code" + std::to_string(code));

    copy(p.noise_sigma, entries.array("noise.sigma", 8));
    p.jitter_sigma = entries.value("jitter.sigma");
    copy(p.theta_nominal, entries.array("theta.nominal", codes));
    for (int s = 0; s < slicers; ++s) copy(p.theta_sample[s], entries.array("theta.sample.slicer" + std::to_string(s), codes));
    p.decision_band = entries.value("decision.band");
    p.aperture = entries.value("aperture.delay");
    for (int rate = 0; rate < 2; ++rate) {
        copy(p.phase_delay[rate], entries.array(std::string("phase.delay.") + rate_name[rate], 4));
        p.relock_cycles[rate] = entries.value(std::string("relock.cycles.") + rate_name[rate]);
    }
    p.slip_time = entries.value("slip.time");
    entries.all_used();

    if (p.decision_band < 0 || p.jitter_sigma < 0 || p.slip_time < 0) entries.fail("a band, sigma or time is negative");
    for (double sigma : p.noise_sigma)
        if (sigma < 0) entries.fail("a noise sigma is negative");
    for (double cycles : p.relock_cycles)
        if (cycles <= 0) entries.fail("a relock time is not positive");
    return p;
}

void ModelParameters::write(const std::string& path, const std::string& file_name) const {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write " + path);
    std::string rule = "# " + std::string(76, '=') + "\n";
    out << rule << "# " << file_name << "    link-model parameters at one corner\n" << rule;
    for (const auto& note : notes) out << "# " << note << "\n";
    out << "\n" << std::left << std::setw(28) << "corner" << " " << corner << "\n";
    for (const auto& group : source_groups()) {
        auto it = sources.find(group);
        if (it == sources.end()) throw std::runtime_error("no source named for " + group);
        out << std::left << std::setw(28) << ("source." + group) << " " << it->second << "\n";
    }

    out << "\n# volts per level fraction: start (s), step (s), samples\n";
    for (int rate = 0; rate < 2; ++rate)
        for (int code = 0; code < 8; ++code)
            put(out, std::string("response.") + rate_name[rate] + ".code" + std::to_string(code), listed(response[rate][code]));
    for (int code = 0; code < 8; ++code) put(out, "response.9db.code" + std::to_string(code), listed(response_9db[code]));

    out << "\n";
    put(out, "noise.sigma", listed(noise_sigma));
    put(out, "jitter.sigma", {jitter_sigma});
    put(out, "theta.nominal", listed(theta_nominal));
    for (int s = 0; s < slicers; ++s) put(out, "theta.sample.slicer" + std::to_string(s), listed(theta_sample[s]));
    put(out, "decision.band", {decision_band});
    put(out, "aperture.delay", {aperture});
    for (int rate = 0; rate < 2; ++rate) {
        put(out, std::string("phase.delay.") + rate_name[rate], listed(phase_delay[rate]));
        put(out, std::string("relock.cycles.") + rate_name[rate], {relock_cycles[rate]});
    }
    put(out, "slip.time", {slip_time});
    if (!out) throw std::runtime_error("cannot write " + path);
}

}  // namespace rx
