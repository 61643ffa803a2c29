#pragma once

#include <string>
#include <vector>

namespace lexchar {

// Job slots borrowed from GNU make's jobserver (make 4.4, --jobserver-auth=fifo:PATH in MAKEFLAGS)
class Jobserver {
 public:
  // The jobserver named in MAKEFLAGS, or none: then the process has its own slot only
  static Jobserver from_environment();
  explicit Jobserver(const std::string& fifo);
  Jobserver() = default;
  Jobserver(const Jobserver&) = delete;
  Jobserver& operator=(const Jobserver&) = delete;
  Jobserver(Jobserver&& other) noexcept;
  ~Jobserver();

  bool present() const { return fd_ >= 0; }
  int fd() const { return fd_; }
  bool try_acquire();  // never blocks
  void release();      // gives back the last token taken
  int held() const { return static_cast<int>(tokens_.size()); }

 private:
  int fd_ = -1;
  std::string tokens_;
};

// One ngspice deck; units name its transients (or operating points) in the order of its markers
struct Deck {
  std::string name;  // file name, e.g. phase3_deck2.sp
  std::string text;
  std::vector<std::string> units;
  std::string unit_kind = "transient";
};

struct DeckRun {
  std::string folder;  // the worker folder that ran it
  double cpu_seconds = 0;
};

// Runs each deck with ngspice -b in its own process and in the run folder of the worker that takes it.
// Worker 0 is the process's own slot; more start only on tokens from the jobserver and give them back
// before returning. A failed deck stops the others and throws naming the deck and the unit.
std::vector<DeckRun> run_decks(const std::string& run_folder, const std::vector<Deck>& decks, Jobserver& jobserver);

// Reads an ngspice log: a failed status, any Error or Warning line (stderr shares the log) or a missing end mark
// throws naming the deck's path and the unit whose start marker precedes the line
void check_log(const std::string& log_path, const std::string& deck_path, const Deck& deck, int exit_status);

}  // namespace lexchar
