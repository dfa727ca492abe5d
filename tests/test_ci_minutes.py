import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import ci_minutes  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "ci_minutes")
START = 1_700_000_000


def touch(path, seconds):
    open(path, "w").close()
    os.utime(path, (START + seconds, START + seconds))


def build(case, root):
    """Run folders as the case lists them. 'FOLDER SECONDS': a deck that signoff runs, its
    command line at START and run.log SECONDS later ('-' for none). 'FOLDER command SECONDS
    [DECK START SECONDS]...': a command bench, command.log SECONDS after its command line, and
    each deck it ran, NAME.sp written at START plus its start and NAME.log its seconds later."""
    with open(os.path.join(CASES, case)) as handle:
        for line in handle:
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            path = os.path.join(root, fields[0])
            os.makedirs(path)
            if len(fields) > 1 and fields[1] == "command":
                touch(os.path.join(path, "command.log.cmd"), 0)
                touch(os.path.join(path, "command.log"), int(fields[2]))
                decks = fields[3:]
                for index in range(0, len(decks), 3):
                    name, start, seconds = decks[index], int(decks[index + 1]), decks[index + 2]
                    touch(os.path.join(path, f"{name}.sp"), start)
                    if seconds != "-":
                        touch(os.path.join(path, f"{name}.log"), start + int(seconds))
                continue
            if len(fields) > 1 and fields[1] == "empty":
                continue
            touch(os.path.join(path, "run.log.cmd"), 0)
            if fields[1] != "-":
                touch(os.path.join(path, "run.log"), int(fields[1]))


class Minutes(unittest.TestCase):
    def rows(self, case):
        with tempfile.TemporaryDirectory() as top:
            root = os.path.join(top, "hurrywake")
            build(case, root)
            return {name: (runs, seconds) for name, runs, seconds in ci_minutes.collect(root)}

    def test_known_sums(self):
        rows = self.rows("good.txt")
        self.assertEqual(rows["hurrywake offset"], (2, 720))
        self.assertEqual(rows["hurrywake macro"], (2, 1320))
        self.assertEqual(rows["hurrywake fault trim_wrong_node"], (2, 240))
        self.assertEqual(len(rows), 3)

    def test_command_bench(self):
        # decks 300 + 360 + 10 s, side by side over 360 s, and 240 s of the command outside them
        rows = self.rows("command.txt")
        self.assertEqual(rows["hurrywake model"], (1, 910))
        # no deck: the command's wall time
        self.assertEqual(rows["hurrywake logic"], (1, 5))
        # decks one after the other, with 20 s between them
        self.assertEqual(rows["hurrywake agreement"], (1, 500))

    def test_deck_without_log_fails(self):
        with self.assertRaises(ci_minutes.RunError):
            self.rows("deck_without_log.txt")

    def test_folder_without_command_line_fails(self):
        with self.assertRaises(ci_minutes.RunError):
            self.rows("no_command_line.txt")

    def test_table_total(self):
        rows = [("a offset", 2, 720.0), ("a macro", 1, 60.0)]
        last = ci_minutes.table(rows).splitlines()[-1].split()
        self.assertEqual(last, ["total", "3", "13.0"])

    def test_missing_log_fails(self):
        with self.assertRaises(ci_minutes.RunError):
            self.rows("missing_log.txt")

    def test_log_before_command_fails(self):
        with self.assertRaises(ci_minutes.RunError):
            self.rows("log_before_command.txt")

    def test_no_spec_folder_fails(self):
        with self.assertRaises(ci_minutes.RunError):
            self.rows("no_spec.txt")

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as top:
            os.makedirs(os.path.join(top, "spec"))
            self.assertEqual(ci_minutes.main([top]), 1)


if __name__ == "__main__":
    unittest.main()
