// ============================================================================
// test_store.cpp    keys and entries of the deck store
// ============================================================================
#include <cstdlib>
#include <fstream>
#include <string>
#include <sys/stat.h>
#include <unistd.h>

#include "../src/store.hpp"
#include "check.hpp"

using namespace rx;

namespace {

void write(const std::string& path, const std::string& text) {
    std::ofstream file(path);
    file << text;
}

std::string read(const std::string& path) {
    std::ifstream file(path);
    std::string text, line;
    while (std::getline(file, line)) text += line + "\n";
    return text;
}

// A run folder with a header and a netlist of two cells, one calling a third
struct Folder {
    Setup setup;
    explicit Folder(const std::string& tag, const std::string& first_line = "* The cells of bench a",
                    const std::string& condition = "") {
        char pattern[] = "/tmp/rx_store_XXXXXX";
        std::string root = mkdtemp(pattern);
        setup.root = root;
        setup.folder = root + "/" + tag;
        mkdir(setup.folder.c_str(), 0755);
        setup.header = setup.folder + "/header.spice";
        setup.netlist = setup.folder + "/cells.spice";
        write(setup.header, "* tt_27C_1v80 " + tag + "\n.param MC_MM_SWITCH=0\n.temp 27\n.param vdd=1.8\n" + condition);
        write(setup.netlist, first_line + "\n.subckt inv a y vdd vss\nxn y a vss vss nfet w=1 l=0.15\n.ends inv\n"
                                          ".subckt buf a y vdd vss\nx1 a m vdd vss inv\nx2 m y vdd vss inv\n.ends buf\n"
                                          ".subckt other a y vdd vss\nr1 a y 1k\n.ends other\n");
        setup.corner = "tt_27C_1v80";
        setup.vdd = 1.8;
    }
};

const std::string body = "vin a 0 0.9\nxb a y vdd 0 buf\n.control\ntran 1p 1n\nwrdata out.txt v(y)\n.endc\n";

}  // namespace

TEST(store_key_ignores_comments_and_unused_cells) {
    Folder a("a"), b("b", "* The cells of bench b");
    std::string key = deck_key(a.setup, "deck", body);
    EXPECT(key.size() == 32);
    EXPECT(key == deck_key(b.setup, "deck", body));

    // a cell the deck never reaches leaves the key; one it reaches moves it
    Folder c("c");
    write(c.setup.netlist, read(c.setup.netlist) + ".subckt unused a y\nr1 a y 2k\n.ends unused\n");
    EXPECT(key == deck_key(c.setup, "deck", body));
    Folder d("d");
    std::string cells = read(d.setup.netlist);
    cells.replace(cells.find("w=1 l"), 5, "w=2 l");
    write(d.setup.netlist, cells);
    EXPECT(key != deck_key(d.setup, "deck", body));
}

TEST(store_key_follows_the_deck_header_and_conditions) {
    Folder a("a");
    std::string key = deck_key(a.setup, "deck", body);
    EXPECT(key != deck_key(a.setup, "deck", body + "* one more line\n"));
    EXPECT(key != deck_key(a.setup, "other", body));

    // another corner's model line moves the key
    Folder b("b");
    write(b.setup.header, read(b.setup.header) + ".param MC_MM_SWITCH=1\n");
    EXPECT(key != deck_key(b.setup, "deck", body));

    // a bench condition that the deck does not name leaves it, one it names does not
    setenv("SIGNOFF_DUTY_PCT", "30", 1);
    Folder c("c", "* The cells of bench a", ".param duty_pct=30\n");
    EXPECT(key == deck_key(c.setup, "deck", body));
    EXPECT(deck_key(a.setup, "deck", body + ".param d = {duty_pct}\n") != deck_key(c.setup, "deck", body + ".param d = {duty_pct}\n"));
    unsetenv("SIGNOFF_DUTY_PCT");
    Folder e("e", "* The cells of bench a", ".param duty_pct=30\n");
    EXPECT(key != deck_key(e.setup, "deck", body));
}

TEST(store_key_reads_included_files) {
    Folder a("a");
    write(a.setup.root + "/part.sp", "r9 a 0 1k\n");
    std::string with = body + ".include \"" + a.setup.root + "/part.sp\"\n";
    std::string key = deck_key(a.setup, "deck", with);
    write(a.setup.root + "/part.sp", "r9 a 0 2k\n");
    EXPECT(key != deck_key(a.setup, "deck", with));
    EXPECT_THROWS(deck_key(a.setup, "deck", body + ".include \"" + a.setup.root + "/missing.sp\"\n"));
}

TEST(store_keeps_and_copies_every_output) {
    Folder a("a");
    EXPECT(written_files(body) == std::vector<std::string>{"out.txt"});
    std::string key = deck_key(a.setup, "deck", body);
    EXPECT(!store_fetch(a.setup, key, {"out.txt"}));
    write(a.setup.folder + "/out.txt", "time v(y)\n0 0.9\n");
    store_put(a.setup, key, {"out.txt"});

    // another run folder of the same root
    Setup other = a.setup;
    other.folder = a.setup.root + "/second";
    mkdir(other.folder.c_str(), 0755);
    EXPECT(store_fetch(other, key, {"out.txt"}));
    EXPECT(read(other.folder + "/out.txt") == "time v(y)\n0 0.9\n");
    EXPECT(!store_fetch(other, key, {"out.txt", "missing.txt"}));
    EXPECT_THROWS(store_put(a.setup, extend_key(key, "x"), {"missing.txt"}));
}

TEST(store_claim_is_held_once) {
    Folder a("a");
    std::string key = deck_key(a.setup, "deck", body);
    StoreClaim first, second;
    EXPECT(first.take(a.setup, key));
    EXPECT(!second.take(a.setup, key));
    EXPECT(claimed_elsewhere(a.setup, key));
    first.release();
    EXPECT(!claimed_elsewhere(a.setup, key));
    EXPECT(second.take(a.setup, key));

    // a claim left by an ended process is taken over
    second.release();
    write(a.setup.root + "/build/deck_store/" + key + ".claim", "999999999\n");
    EXPECT(!claimed_elsewhere(a.setup, key));
    EXPECT(first.take(a.setup, key));
}
