from tidra import crossings

TABLE = "| Row | Limit | Worst |\n|---|---|---|\n| swing | at least 0.6 | 0.9 |\n"


def make_run(folder, bench, status, table=True):
    (folder / f"{bench}.status").write_text(f"{status}\n")
    (folder / f"{bench}.log").write_text("line one\nerror: deck failed\n")
    if table:
        (folder / bench / "spec").mkdir(parents=True)
        (folder / bench / "spec" / "table.md").write_text(TABLE)


def test_clean_run_keeps_its_table(tmp_path):
    make_run(tmp_path, "buffer", 0)
    out = tmp_path / "crossings.md"
    crossings.write(tmp_path, ["buffer"], out, "commit abc1234")
    text = out.read_text()
    assert "| swing | at least 0.6 | 0.9 |" in text
    assert "did not finish cleanly" not in text


def test_failed_run_is_recorded_with_its_log(tmp_path):
    make_run(tmp_path, "tdc", 1, table=False)
    out = tmp_path / "crossings.md"
    crossings.write(tmp_path, ["tdc"], out, "commit abc1234")
    text = out.read_text()
    assert "exit status 1" in text
    assert "error: deck failed" in text


def test_run_that_never_started_is_recorded(tmp_path):
    out = tmp_path / "crossings.md"
    crossings.write(tmp_path, ["ldo"], out, "commit abc1234")
    assert "exit status missing" in out.read_text()
    assert "no log was written" in out.read_text()


def test_missing_folder_fails(tmp_path):
    assert crossings.main([str(tmp_path / "absent"), str(tmp_path / "out.md"), "ldo"]) == 1


def test_document_names_the_run(tmp_path):
    make_run(tmp_path, "buffer", 0)
    out = tmp_path / "crossings.md"
    crossings.write(tmp_path, ["buffer"], out, "commit abc1234")
    assert "made on commit abc1234." in out.read_text()
