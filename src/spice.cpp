// ============================================================================
// spice.cpp    ngspice runs at one corner
// ============================================================================
#include "spice.hpp"

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>
#include <unistd.h>

namespace rx {

namespace {

std::string required(const char* name) {
    const char* value = std::getenv(name);
    if (!value || !*value) throw std::runtime_error(std::string("environment variable ") + name + " is not set");
    return value;
}

double to_number(const std::string& text, const std::string& what) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0') throw std::runtime_error(what + " is not a number: '" + text + "'");
    return value;
}

std::string read_file(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

}  // namespace

Setup Setup::from_environment() {
    Setup setup;
    char cwd[4096];
    if (!getcwd(cwd, sizeof cwd)) throw std::runtime_error("cannot read the working folder");
    setup.root = cwd;
    setup.folder = required("SIGNOFF_DIR");
    setup.header = required("SIGNOFF_HEADER");
    setup.netlist = required("SIGNOFF_NETLIST");
    setup.corner = required("SIGNOFF_CORNER");
    setup.vdd = to_number(required("SIGNOFF_VDD"), "SIGNOFF_VDD");
    setup.temp = to_number(required("SIGNOFF_TEMP"), "SIGNOFF_TEMP");
    return setup;
}

double Setup::parameter(const std::string& name) const {
    std::string key = "SIGNOFF_";
    for (char c : name) key += static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return to_number(required(key.c_str()), key);
}

std::string run_deck(const Setup& setup, const std::string& name, const std::string& body) {
    std::string deck = setup.folder + "/" + name + ".sp", log = setup.folder + "/" + name + ".log";
    {
        std::ofstream file(deck);
        if (!file) throw std::runtime_error("cannot write " + deck);
        file << name << "\n";
        if (!setup.header.empty()) file << ".include \"" << setup.header << "\"\n";
        if (!setup.netlist.empty()) file << ".include \"" << setup.netlist << "\"\n";
        file << body << "\n.end\n";
    }

    std::string command = "cd '" + setup.folder + "' && ngspice -b '" + name + ".sp' > '" + name + ".log' 2>&1";
    int status = std::system(command.c_str());
    std::string text = read_file(log);
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error("ngspice failed on " + deck + " (see " + log + ")");

    static const std::regex fault(
        R"((^|\n)\s*(Error|ERROR|Fatal|error:)[^\n]*|Timestep too small|simulation\(s\) aborted|could not find a valid modelname|no such vector|measure[^\n]*failed)",
        std::regex::icase);
    std::smatch match;
    if (std::regex_search(text, match, fault))
        throw std::runtime_error("ngspice reported '" + match.str() + "' in " + log);
    if (text.find("Doing analysis") == std::string::npos && text.find("Transient") == std::string::npos &&
        text.find("Analysis") == std::string::npos)
        throw std::runtime_error("ngspice ran no analysis in " + log);
    return text;
}

double logged_value(const std::string& log, const std::string& name) {
    std::regex line("(^|\\n)\\s*" + name + "\\s*=\\s*([-+0-9.eE]+)");
    std::smatch match;
    if (!std::regex_search(log, match, line)) throw std::runtime_error("the log prints no value for " + name);
    return to_number(match[2].str(), name);
}

std::string pwl(const std::vector<std::pair<double, double>>& points) {
    if (points.empty()) throw std::invalid_argument("pwl: no points");
    std::ostringstream text;
    text << "pwl(";
    for (std::size_t k = 0; k < points.size(); ++k) {
        if (k > 0 && points[k].first <= points[k - 1].first) throw std::invalid_argument("pwl: time must rise");
        text << "\n+ " << number(points[k].first) << " " << number(points[k].second);
    }
    text << ")";
    return text.str();
}

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

}  // namespace rx
