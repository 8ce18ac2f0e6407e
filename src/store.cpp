// ============================================================================
// store.cpp    results of identical decks, shared by the benches of one build
// ============================================================================
#include "store.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <csignal>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fcntl.h>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <sys/stat.h>
#include <ctime>
#include <unistd.h>

namespace rx {

namespace {

bool read_whole(const std::string& path, std::string& text) {
    std::ifstream file(path, std::ios::binary);
    if (!file) return false;
    std::ostringstream buffer;
    buffer << file.rdbuf();
    text = buffer.str();
    return true;
}

std::string must_read(const std::string& path) {
    std::string text;
    if (!read_whole(path, text)) throw std::runtime_error("deck store: cannot read " + path);
    return text;
}

// 128 bits from two 64-bit FNV-1a passes with different offsets and primes
struct Digest {
    std::uint64_t a = 0xcbf29ce484222325ull, b = 0x84222325cbf29ce4ull;
    void add(const std::string& text) {
        for (unsigned char c : text) {
            a = (a ^ c) * 0x100000001b3ull;
            b = (b ^ c) * 0x00000100000001b3ull ^ (b >> 29);
        }
        // length as a separator, so that "ab"+"c" and "a"+"bc" differ
        std::string length = "|" + std::to_string(text.size()) + "|";
        for (unsigned char c : length) {
            a = (a ^ c) * 0x100000001b3ull;
            b = (b ^ c) * 0x00000100000001b3ull ^ (b >> 29);
        }
    }
    std::string hex() const {
        char text[33];
        std::snprintf(text, sizeof text, "%016llx%016llx", static_cast<unsigned long long>(a), static_cast<unsigned long long>(b));
        return text;
    }
};

// The bench program's own bytes: a rebuilt program never reads an older result
const std::string& program_digest() {
    static const std::string digest = [] {
        Digest d;
        d.add(must_read("/proc/self/exe"));
        return d.hex();
    }();
    return digest;
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

// Lines with continuation lines joined, blank lines dropped
std::vector<std::string> joined_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::size_t first = line.find_first_not_of(" \t");
        if (first == std::string::npos) continue;
        if (line[first] == '+' && !lines.empty()) lines.back() += " " + line.substr(first + 1);
        else lines.push_back(line.substr(first));
    }
    return lines;
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> found;
    std::string word;
    while (stream >> word) found.push_back(word);
    return found;
}

// Subcircuit that an instance line calls: its last word without '='
std::string called(const std::string& line) {
    std::string name;
    for (const auto& word : words(line))
        if (word.find('=') == std::string::npos) name = lower(word);
    return name;
}

// The deck with every .include of a file expanded in place; a relative path
// is taken from the including file's folder, as ngspice takes it
std::string expanded(const std::string& text, const std::string& folder, int depth = 0) {
    static const std::regex include(R"re(^\s*\.include\s+"?([^"\s]+)"?\s*$)re", std::regex::icase);
    if (depth > 8) throw std::runtime_error("deck store: .include nested too deep");
    std::ostringstream out;
    std::istringstream stream(text);
    std::string line;
    std::smatch match;
    while (std::getline(stream, line)) {
        if (!std::regex_match(line, match, include)) {
            out << line << "\n";
            continue;
        }
        std::string path = match[1].str();
        if (path[0] != '/') path = folder + "/" + path;
        std::string inner = path.substr(0, path.find_last_of('/'));
        out << "* include " << match[1].str() << "\n" << expanded(must_read(path), inner, depth + 1) << "\n";
    }
    return out.str();
}

// The netlist's subcircuits that the deck's instances reach, in name order
std::string reached_cells(const std::string& netlist, const std::string& deck) {
    std::map<std::string, std::string> defined;
    std::map<std::string, std::vector<std::string>> calls;
    std::string open;
    for (const auto& line : joined_lines(netlist)) {
        if (line[0] == '*') continue;
        auto w = words(line);
        std::string head = lower(w[0]);
        if (head == ".subckt" && w.size() > 1) {
            open = lower(w[1]);
            defined[open] = line + "\n";
            continue;
        }
        if (open.empty()) continue;
        defined[open] += line + "\n";
        if (head == ".ends") open.clear();
        else if (head[0] == 'x') calls[open].push_back(called(line));
    }

    // every instance of the deck, also inside a subcircuit that it defines
    std::vector<std::string> todo;
    for (const auto& line : joined_lines(deck))
        if (std::tolower(static_cast<unsigned char>(line[0])) == 'x') todo.push_back(called(line));
    std::set<std::string> reached;
    while (!todo.empty()) {
        std::string name = todo.back();
        todo.pop_back();
        if (!defined.count(name) || !reached.insert(name).second) continue;
        for (const auto& next : calls[name]) todo.push_back(next);
    }
    std::string text;
    for (const auto& name : reached) text += defined[name];
    return text;
}

// The header without its comment lines and without the .param lines of the
// bench's conditions (SIGNOFF_<NAME> set) that neither the deck nor a reached
// subcircuit names: the command has taken those into the deck already
std::string header_read(const std::string& header, const std::string& used) {
    static const std::regex param(R"(^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=.*$)", std::regex::icase);
    std::string text, lowered = lower(used);
    std::smatch match;
    for (const auto& line : joined_lines(header)) {
        if (line[0] == '*') continue;
        if (std::regex_match(line, match, param)) {
            std::string name = match[1].str(), upper = name;
            std::transform(upper.begin(), upper.end(), upper.begin(), [](unsigned char c) { return static_cast<char>(std::toupper(c)); });
            const char* condition = std::getenv(("SIGNOFF_" + upper).c_str());
            std::regex word("\\b" + lower(name) + "\\b");
            if (condition && !std::regex_search(lowered, word)) continue;
        }
        text += line + "\n";
    }
    return text;
}

std::string store_folder(const Setup& setup) { return setup.root + "/build/deck_store"; }

void make_folder(const std::string& path) {
    std::string partial;
    std::istringstream parts(path);
    std::string part;
    while (std::getline(parts, part, '/')) {
        partial += part + "/";
        if (part.empty()) continue;
        if (mkdir(partial.c_str(), 0755) != 0 && errno != EEXIST) throw std::runtime_error("deck store: cannot make " + partial);
    }
}

bool copy_file(const std::string& from, const std::string& to) {
    std::string text;
    if (!read_whole(from, text)) return false;
    std::string partial = to + ".part" + std::to_string(getpid());
    {
        std::ofstream file(partial, std::ios::binary);
        file << text;
        if (!file) return false;
    }
    return std::rename(partial.c_str(), to.c_str()) == 0;
}

}  // namespace

std::string deck_key(const Setup& setup, const std::string& name, const std::string& body) {
    std::string deck = expanded(body, setup.folder);
    std::string netlist = setup.netlist.empty() ? std::string() : must_read(setup.netlist);
    std::string cells = reached_cells(netlist, deck);
    // the folder's .spiceinit, with each file it sources read in its place
    std::string init, written;
    read_whole(setup.folder + "/.spiceinit", written);
    for (const auto& line : joined_lines(written)) {
        auto w = words(line);
        if (w.size() == 2 && lower(w[0]) == "source") init += must_read(w[1]);
        else init += line + "\n";
    }

    Digest d;
    d.add("rxbench deck store 1");
    d.add(program_digest());
    d.add(init);
    d.add(setup.header.empty() ? std::string() : header_read(must_read(setup.header), deck + cells));
    d.add(cells);
    d.add(name);
    d.add(deck);
    return d.hex();
}

std::string extend_key(const std::string& key, const std::string& more) {
    Digest d;
    d.add(key);
    d.add(more);
    return d.hex();
}

std::vector<std::string> written_files(const std::string& commands) {
    std::vector<std::string> files;
    for (const auto& line : joined_lines(commands)) {
        auto w = words(line);
        if (w.size() > 1 && lower(w[0]) == "wrdata") files.push_back(w[1]);
    }
    return files;
}

bool store_fetch(const Setup& setup, const std::string& key, const std::vector<std::string>& files) {
    std::string entry = store_folder(setup) + "/" + key;
    std::string done;
    if (!read_whole(entry + "/.complete", done)) return false;
    for (const auto& file : files)
        if (!copy_file(entry + "/" + file, setup.folder + "/" + file)) return false;
    std::ofstream note(setup.folder + "/deck_store.txt", std::ios::app);
    note << key << " copied:";
    for (const auto& file : files) note << " " << file;
    note << "\n";
    return true;
}

void store_put(const Setup& setup, const std::string& key, const std::vector<std::string>& files) {
    std::string entry = store_folder(setup) + "/" + key;
    if (access((entry + "/.complete").c_str(), F_OK) == 0) return;
    std::string partial = entry + ".part" + std::to_string(getpid()) + "_" + std::to_string(std::hash<std::string>{}(setup.folder));
    make_folder(partial);
    for (const auto& file : files)
        if (!copy_file(setup.folder + "/" + file, partial + "/" + file)) throw std::runtime_error("deck store: cannot keep " + file);
    std::ofstream(partial + "/.complete") << setup.folder << "\n";
    // the first complete entry stays; a later equal one is dropped
    if (std::rename(partial.c_str(), entry.c_str()) != 0) {
        for (const auto& file : files) std::remove((partial + "/" + file).c_str());
        std::remove((partial + "/.complete").c_str());
        rmdir(partial.c_str());
    }
}

bool StoreClaim::take(const Setup& setup, const std::string& key) {
    release();
    make_folder(store_folder(setup));
    std::string path = store_folder(setup) + "/" + key + ".claim";
    int handle = open(path.c_str(), O_CREAT | O_EXCL | O_WRONLY | O_CLOEXEC, 0644);
    if (handle < 0) return false;
    std::string pid = std::to_string(getpid()) + "\n";
    bool written = write(handle, pid.data(), pid.size()) == static_cast<ssize_t>(pid.size());
    close(handle);
    if (!written) {
        std::remove(path.c_str());
        return false;
    }
    path_ = path;
    return true;
}

void StoreClaim::release() {
    if (!path_.empty()) std::remove(path_.c_str());
    path_.clear();
}

bool claimed_elsewhere(const Setup& setup, const std::string& key) {
    std::string path = store_folder(setup) + "/" + key + ".claim", text;
    if (!read_whole(path, text)) return false;
    long pid = std::strtol(text.c_str(), nullptr, 10);
    if (pid <= 0) {
        // being written, unless its writer ended between creating and writing it
        struct stat status;
        if (stat(path.c_str(), &status) == 0 && time(nullptr) - status.st_mtime < 10) return true;
        std::remove(path.c_str());
        return false;
    }
    if (pid == getpid() || kill(static_cast<pid_t>(pid), 0) == 0 || errno == EPERM) return true;
    std::remove(path.c_str());   // its process has ended
    return false;
}

}  // namespace rx
