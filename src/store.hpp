// ============================================================================
// store.hpp    results of identical decks, shared by the benches of one build
// ============================================================================
// The lane, blocks and DLL benches at one corner simulate some decks that are
// the same to the byte: the open-loop line search, the lane's closed-loop DLL
// run, the idle-load front-end decks and the slicer curve. The first bench to
// reach such a deck runs it and keeps its outputs under a key of everything
// that ngspice reads for it; the others copy those outputs. The key covers
// the bench program itself, the folder's .spiceinit, the model header, the
// subcircuits that the deck reaches, the deck and every file it includes,
// and for a session every command sent so far, so two decks with one key
// give the same results. The store lives in build/deck_store, which
// `make clean` empties.
#pragma once

#include <string>
#include <vector>

#include "spice.hpp"

namespace rx {

// Key of a deck as write_deck writes it, and of a key with more text behind it
std::string deck_key(const Setup& setup, const std::string& name, const std::string& body);
std::string extend_key(const std::string& key, const std::string& more);

// Files in the run folder that a command text writes (its wrdata lines)
std::vector<std::string> written_files(const std::string& commands);

// Outputs kept under a key: copied into the folder if the store has them all
bool store_fetch(const Setup& setup, const std::string& key, const std::vector<std::string>& files);
void store_put(const Setup& setup, const std::string& key, const std::vector<std::string>& files);

// Claim on a key while its deck runs, so that a second bench waits for the
// result instead of running the same deck. A claim whose process has ended
// is taken over.
class StoreClaim {
public:
    StoreClaim() = default;
    ~StoreClaim() { release(); }
    StoreClaim(const StoreClaim&) = delete;
    StoreClaim& operator=(const StoreClaim&) = delete;

    bool take(const Setup& setup, const std::string& key);
    bool held() const { return !path_.empty(); }
    void release();

private:
    std::string path_;
};

// Whether another live process (or another thread of this one) holds a claim
bool claimed_elsewhere(const Setup& setup, const std::string& key);

}  // namespace rx
