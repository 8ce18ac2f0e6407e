// ============================================================================
// spice.cpp    ngspice runs at one corner
// ============================================================================
#include "spice.hpp"

#include <algorithm>
#include <cerrno>
#include <chrono>
#include <csignal>
#include <cstdio>
#include <cstdlib>
#include <fcntl.h>
#include <fstream>
#include <map>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <sys/file.h>
#include <sys/resource.h>
#include <sys/stat.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <thread>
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

namespace {

std::string parameter_key(const std::string& name) {
    std::string key = "SIGNOFF_";
    for (char c : name) key += static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return key;
}

}  // namespace

double Setup::parameter(const std::string& name) const {
    std::string key = parameter_key(name);
    return to_number(required(key.c_str()), key);
}

double Setup::parameter_or(const std::string& name, double otherwise) const {
    std::string key = parameter_key(name);
    const char* value = std::getenv(key.c_str());
    return value && *value ? to_number(value, key) : otherwise;
}

namespace {

// ngspice reads a .spiceinit in its working folder in place of the user's
// own, so the folder's file sources that one and then holds ngspice to one
// thread. It is written once a folder, through a rename, because benches
// start decks from several threads.
void write_init(const Setup& setup) {
    static std::mutex mutex;
    static std::set<std::string> written;
    std::lock_guard<std::mutex> lock(mutex);
    if (written.count(setup.folder)) return;

    std::string init = setup.folder + "/.spiceinit", user;
    const char* folder = std::getenv("SPICE_USERINIT_DIR");
    const char* home = std::getenv("HOME");
    if (folder && *folder) user = std::string(folder) + "/.spiceinit";
    else if (home && *home) user = std::string(home) + "/.spiceinit";
    std::string text;
    if (!user.empty() && user != init && access(user.c_str(), R_OK) == 0) text += "source " + user + "\n";
    text += "set num_threads=1\n";

    std::string temporary = init + ".new";
    std::ofstream file(temporary);
    file << text;
    file.close();
    if (!file || std::rename(temporary.c_str(), init.c_str()) != 0) throw std::runtime_error("cannot write " + init);
    written.insert(setup.folder);
}

std::string write_deck(const Setup& setup, const std::string& name, const std::string& body) {
    write_init(setup);
    std::string deck = setup.folder + "/" + name + ".sp";
    std::ofstream file(deck);
    if (!file) throw std::runtime_error("cannot write " + deck);
    file << name << "\n";
    if (!setup.header.empty()) file << ".include \"" << setup.header << "\"\n";
    if (!setup.netlist.empty()) file << ".include \"" << setup.netlist << "\"\n";
    file << body << "\n.end\n";
    return deck;
}

double seconds_of(const rusage& usage) {
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// One line a finished ngspice process in deck_cpu.txt of the run folder: the
// deck's name and its user and system seconds, from the kernel's account of
// that child (wait4). It tells where a bench's CPU time goes; no bench reads it.
void record_cpu(const Setup& setup, const std::string& name, const rusage& usage) {
    static std::mutex mutex;
    std::lock_guard<std::mutex> lock(mutex);
    std::ofstream file(setup.folder + "/deck_cpu.txt", std::ios::app);
    file << name << " " << number(seconds_of(usage)) << "\n";
}

// waitpid for one ngspice child, which records the child's CPU time once it
// has been reaped, so that every way a run ends is counted
pid_t reap(const Setup& setup, const std::string& name, pid_t pid, int* status, int options) {
    rusage usage{};
    pid_t done = wait4(pid, status, options, &usage);
    if (done == pid) record_cpu(setup, name, usage);
    return done;
}

// Batch mode, or pipe mode reading its commands from `input`
pid_t start_ngspice(const Setup& setup, const std::string& name, int input = -1) {
    // buffered output would be written again by the child
    std::fflush(nullptr);
    pid_t pid = fork();
    if (pid < 0) throw std::runtime_error("cannot start ngspice for " + name);
    if (pid == 0) {
        std::string log = setup.folder + "/" + name + ".log";
        if (chdir(setup.folder.c_str()) != 0) _exit(127);
        // ngspice buffers stdout but not stderr, so in one file a note on
        // stderr can land inside a printed line; the two go to their own files
        std::string notes = setup.folder + "/" + name + ".err";
        if (!std::freopen(log.c_str(), "w", stdout) || !std::freopen(notes.c_str(), "w", stderr)) _exit(127);
        if (input >= 0 && dup2(input, STDIN_FILENO) < 0) _exit(127);
        std::string deck = name + ".sp";
        execlp("ngspice", "ngspice", input >= 0 ? "-p" : "-b", deck.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }
    return pid;
}

void check_faults(const std::string& text, const std::string& log) {
    static const std::regex fault(
        R"((^|\n)\s*(Error|ERROR|Fatal|error:)[^\n]*|Timestep too small|simulation\(s\) aborted|could not find a valid modelname|no such vector|measure[^\n]*failed)",
        std::regex::icase);
    std::smatch match;
    if (std::regex_search(text, match, fault)) throw std::runtime_error("ngspice reported '" + match.str() + "' in " + log);
}

// Log of a finished run, checked for every way ngspice reports a failure
std::string checked_log(const Setup& setup, const std::string& name, int status) {
    std::string deck = setup.folder + "/" + name + ".sp", log = setup.folder + "/" + name + ".log";
    std::string text = read_file(log) + "\n" + read_file(setup.folder + "/" + name + ".err");
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0) throw std::runtime_error("ngspice failed on " + deck + " (see " + log + ")");
    check_faults(text, log);
    if (text.find("Doing analysis") == std::string::npos && text.find("Transient") == std::string::npos &&
        text.find("Analysis") == std::string::npos)
        throw std::runtime_error("ngspice ran no analysis in " + log);
    return text;
}

// Counting semaphore over the ngspice processes of this program, each of
// which also holds one of the machine's tokens: a lock (flock) on one file of
// build/ngspice_slots, which every bench program of the project shares and
// which the kernel frees when a program ends. Each ngspice process of these
// decks takes about 1 GB, and eight benches of four decks each ran a 24 GB
// machine out of memory.
class Slots {
public:
    Slots(int count, int machine) : free_(count) {
        std::string folder = "build/ngspice_slots";
        if (mkdir("build", 0755) != 0 && errno != EEXIST) throw std::runtime_error("cannot make build/");
        if (mkdir(folder.c_str(), 0755) != 0 && errno != EEXIST) throw std::runtime_error("cannot make " + folder);
        for (int k = 0; k < machine; ++k) {
            std::string path = folder + "/slot_" + std::to_string(k);
            int handle = open(path.c_str(), O_CREAT | O_RDWR | O_CLOEXEC, 0644);
            if (handle < 0) throw std::runtime_error("cannot open " + path);
            tokens_.push_back(handle);
            held_.push_back(false);
        }
    }
    bool try_take() {
        std::lock_guard<std::mutex> lock(mutex_);
        if (free_ == 0) return false;
        for (std::size_t k = 0; k < tokens_.size(); ++k) {
            if (held_[k] || flock(tokens_[k], LOCK_EX | LOCK_NB) != 0) continue;
            held_[k] = true;
            --free_;
            return true;
        }
        return false;
    }
    void give_back() {
        std::lock_guard<std::mutex> lock(mutex_);
        ++free_;
        for (std::size_t k = 0; k < tokens_.size(); ++k) {
            if (!held_[k]) continue;
            flock(tokens_[k], LOCK_UN);
            held_[k] = false;
            return;
        }
    }

private:
    std::mutex mutex_;
    int free_;
    std::vector<int> tokens_;
    std::vector<bool> held_;
};

Slots& slots() {
    static Slots shared(deck_jobs(), machine_jobs());
    return shared;
}

}  // namespace

// Tokens of the machine: RXBENCH_MACHINE_JOBS, or two more than the cores
// and no more than fit in the memory less 4 GB at 1.25 GB a process
int machine_jobs() {
    const char* text = std::getenv("RXBENCH_MACHINE_JOBS");
    if (text && *text) {
        int jobs = static_cast<int>(to_number(text, "RXBENCH_MACHINE_JOBS"));
        if (jobs < 1) throw std::runtime_error("RXBENCH_MACHINE_JOBS must be at least 1");
        return jobs;
    }
    long cores = sysconf(_SC_NPROCESSORS_ONLN), pages = sysconf(_SC_PHYS_PAGES), page = sysconf(_SC_PAGESIZE);
    double gigabytes = static_cast<double>(pages) * static_cast<double>(page) / (1024.0 * 1024.0 * 1024.0);
    int by_memory = static_cast<int>((gigabytes - 4) / 1.25);
    return std::max(1, std::min(static_cast<int>(cores) + 2, by_memory));
}

int deck_jobs() {
    const char* text = std::getenv("RXBENCH_JOBS");
    if (!text || !*text) return 4;
    int jobs = static_cast<int>(to_number(text, "RXBENCH_JOBS"));
    if (jobs < 1) throw std::runtime_error("RXBENCH_JOBS must be at least 1");
    return jobs;
}

std::string run_deck(const Setup& setup, const std::string& name, const std::string& body) {
    return run_decks(setup, {{name, body}}).front();
}

std::vector<std::string> run_decks(const Setup& setup, const std::vector<std::pair<std::string, std::string>>& decks) {
    for (const auto& [name, body] : decks) write_deck(setup, name, body);

    // one ngspice process a deck, on the slots that every thread of the bench shares
    std::vector<int> status(decks.size(), 0);
    std::map<pid_t, std::size_t> running;
    std::size_t next = 0;
    while (next < decks.size() || !running.empty()) {
        while (next < decks.size() && slots().try_take()) {
            running[start_ngspice(setup, decks[next].first)] = next;
            ++next;
        }
        bool reaped = false;
        for (auto it = running.begin(); it != running.end();) {
            int code = 0;
            pid_t done = reap(setup, decks[it->second].first, it->first, &code, WNOHANG);
            if (done == 0) {
                ++it;
                continue;
            }
            if (done < 0) throw std::runtime_error("lost track of the ngspice run of " + decks[it->second].first);
            status[it->second] = code;
            slots().give_back();
            it = running.erase(it);
            reaped = true;
        }
        if (!reaped) std::this_thread::sleep_for(std::chrono::milliseconds(20));
    }

    std::vector<std::string> logs;
    for (std::size_t k = 0; k < decks.size(); ++k) logs.push_back(checked_log(setup, decks[k].first, status[k]));
    return logs;
}

// ----------------------------------------------------------------------------
// Sessions
// ----------------------------------------------------------------------------

Session::Session(const Setup& setup, const std::string& name, const std::string& body) : setup_(setup), name_(name) {
    write_deck(setup, name, body);
    start();
}

Session::~Session() { stop(); }

void Session::start() {
    // a session that lost its ngspice must fail its step, not end the bench
    std::signal(SIGPIPE, SIG_IGN);
    int ends[2];
    if (pipe2(ends, O_CLOEXEC) != 0) throw std::runtime_error("cannot open a pipe to ngspice for " + name_);
    while (!slots().try_take()) std::this_thread::sleep_for(std::chrono::milliseconds(20));
    try {
        pid_ = start_ngspice(setup_, name_, ends[0]);
    } catch (...) {
        slots().give_back();
        close(ends[0]);
        close(ends[1]);
        throw;
    }
    close(ends[0]);
    input_ = ends[1];
}

void Session::stop() {
    if (input_ >= 0) close(input_);
    input_ = -1;
    if (pid_ > 0) {
        kill(pid_, SIGKILL);
        reap(setup_, name_, pid_, nullptr, 0);
        slots().give_back();
    }
    pid_ = -1;
}

void Session::send(const std::string& commands) {
    std::string log = setup_.folder + "/" + name_ + ".log", marker = name_ + ".done", path = setup_.folder + "/" + marker;
    std::remove(path.c_str());

    // the marker is written once ngspice has run every command before it
    std::string text = commands + "echo done > " + marker + "\n";
    for (std::size_t sent = 0; sent < text.size();) {
        ssize_t count = write(input_, text.data() + sent, text.size() - sent);
        if (count < 0 && errno == EINTR) continue;
        if (count <= 0) {
            stop();
            throw std::runtime_error("ngspice stopped reading the commands of " + name_ + " (see " + log + ")");
        }
        sent += static_cast<std::size_t>(count);
    }
    while (access(path.c_str(), F_OK) != 0) {
        if (reap(setup_, name_, pid_, nullptr, WNOHANG) != 0) {
            slots().give_back();
            pid_ = -1;
            stop();
            throw std::runtime_error("ngspice ended during a step of " + name_ + " (see " + log + ")");
        }
        std::this_thread::sleep_for(std::chrono::milliseconds(20));
    }
    try {
        check_faults(read_file(setup_.folder + "/" + name_ + ".err"), log);
    } catch (...) {
        stop();
        throw;
    }
}

void Session::step(const std::string& commands) { send(commands); }

std::string Session::finish() {
    std::string text = "set noaskquit\nquit\n";
    bool sent = write(input_, text.data(), text.size()) == static_cast<ssize_t>(text.size());
    close(input_);
    input_ = -1;
    int status = 0;
    reap(setup_, name_, pid_, &status, 0);
    pid_ = -1;
    slots().give_back();
    std::remove((setup_.folder + "/" + name_ + ".done").c_str());
    if (!sent) throw std::runtime_error("ngspice stopped reading the commands of " + name_);
    return checked_log(setup_, name_, status);
}

double cpu_seconds(int who) {
    rusage usage{};
    if (getrusage(who, &usage) != 0) throw std::runtime_error("getrusage failed");
    return seconds_of(usage);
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
