// ============================================================================
// ip_devices.cpp    element census of the lane's own netlist
// ============================================================================
#include "ip_devices.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace census {

namespace {

struct Card {
    std::string origin;
    std::string text;
};

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string read(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string folder_of(const std::string& path) {
    auto slash = path.rfind('/');
    return slash == std::string::npos ? "." : path.substr(0, slash);
}

// Cards with continuations joined and comments removed; includes read in
void collect(const std::string& text, const std::string& folder, const std::string& origin, std::vector<Card>& cards,
             std::set<std::string>& seen) {
    std::istringstream lines(text);
    std::string line;
    std::vector<std::string> joined;
    while (std::getline(lines, line)) {
        for (const char* mark : {" $", "\t$", ";"}) {
            auto at = line.find(mark);
            if (at != std::string::npos) line.erase(at);
        }
        auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '*') continue;
        line = line.substr(first);
        if (line[0] == '+') {
            if (joined.empty()) throw std::runtime_error(origin + ": continuation with nothing before it");
            joined.back() += " " + line.substr(1);
        } else {
            joined.push_back(line);
        }
    }
    for (const auto& card : joined) {
        std::istringstream words(card);
        std::string keyword, path;
        words >> keyword;
        if (lower(keyword) == ".include" || lower(keyword) == ".inc") {
            words >> path;
            path.erase(std::remove(path.begin(), path.end(), '"'), path.end());
            std::string full = path[0] == '/' ? path : folder + "/" + path;
            if (seen.insert(full).second) collect(read(full), folder_of(full), full, cards, seen);
            continue;
        }
        cards.push_back({origin, card});
    }
}

}  // namespace

std::vector<Finding> foreign_elements_in(const std::string& text, const std::string& folder, const std::string& origin) {
    std::vector<Card> cards;
    std::set<std::string> seen;
    collect(text, folder, origin, cards, seen);

    std::set<std::string> defined;
    for (const auto& card : cards) {
        std::istringstream words(card.text);
        std::string keyword, name;
        words >> keyword >> name;
        if (lower(keyword) == ".subckt") defined.insert(lower(name));
    }

    std::vector<Finding> findings;
    std::string inside;
    for (const auto& card : cards) {
        std::istringstream words(card.text);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;) tokens.push_back(lower(word));
        const std::string& first = tokens[0];
        if (first == ".subckt") {
            if (!inside.empty()) findings.push_back({card.origin, inside, "nested .subckt"});
            inside = tokens.size() > 1 ? tokens[1] : "?";
            continue;
        }
        if (first == ".ends") {
            inside.clear();
            continue;
        }
        if (first[0] == '.') {
            if (first != ".param") findings.push_back({card.origin, inside, card.text});
            continue;
        }
        if (inside.empty()) {
            findings.push_back({card.origin, "(top level)", card.text});
            continue;
        }

        bool allowed = false;
        if (first[0] == 'x') {
            std::string model;
            for (std::size_t k = 1; k < tokens.size() && tokens[k].find('=') == std::string::npos; ++k) model = tokens[k];
            allowed = model.rfind("sky130_fd_pr__", 0) == 0 || defined.count(model);
        } else if (first[0] == 'c') {
            allowed = first.rfind("cw_", 0) == 0;
        }
        if (!allowed) findings.push_back({card.origin, inside, card.text});
    }
    return findings;
}

std::vector<Finding> foreign_elements(const std::string& top) {
    return foreign_elements_in(read(top), folder_of(top), top);
}

}  // namespace census
